// =============================================================================
// kazbo_phase_tb.sv         phase logic against a small switch-node stimulus
// =============================================================================
`timescale 1ns / 1ps

module kazbo_phase_tb;

    localparam real PERIOD    = 1000.0;
    localparam real STEP      = 0.1;
    localparam real VIN_MV    = 100.0;
    localparam real VOUT_MV   = 1800.0;
    localparam real L_UH      = 10.0;
    localparam real TRIP_MA   = 1.0;

    logic clk;
    logic rst_n;
    logic stop;
    logic hs_off;
    logic vok;
    logic lxhi;
    logic pos;
    logic settled;
    logic expired;
    logic ls_on;
    logic hs_on;

    logic lx_high;
    logic sensed;
    logic detected;
    logic dip;
    int   failures;
    int   startup_phases;
    int   startup_pulses;
    real  current_ma;

    kazbo_phase dut (.*);

    kazbo_phase_checker relations (
        .clk, .rst_n, .stop, .hs_off, .vok, .lxhi, .pos, .settled, .expired, .ls_on, .hs_on
    );

    // ---------------------------------------------------------------------------
    // Delay elements and switch replica
    // ---------------------------------------------------------------------------
    assign #(6.0, 0.2)   settled = hs_on;
    assign #(100.0, 0.2) expired = hs_on;
    assign #(1.0, 1.0)   hs_off  = ~hs_on;

    // ---------------------------------------------------------------------------
    // Inductor and switch node
    // ---------------------------------------------------------------------------
    // The current ramps up while the low side is on and down into VOUT while
    // LX is high. With the high side off, LX falls once the current is gone.
    initial current_ma = 0.0;

    always #(STEP) begin
        if (ls_on === 1'b1)
            current_ma = current_ma + VIN_MV / L_UH * STEP * 1e-3;
        else if (current_ma > 0.0 || hs_on === 1'b1)
            current_ma = current_ma - (VOUT_MV - VIN_MV) / L_UH * STEP * 1e-3;
        if (current_ma < 0.0 && hs_on !== 1'b1)
            current_ma = 0.0;
        lx_high = ls_on !== 1'b1 && (current_ma > 0.0 || hs_on === 1'b1);
        sensed  = hs_on === 1'b1 && current_ma > TRIP_MA;
    end

    assign #(1.0, 0.2) lxhi = lx_high;
    assign #(3.0, 3.0) detected = sensed;
    assign             pos      = detected & ~dip;

    // ---------------------------------------------------------------------------
    // Sequence helpers
    // ---------------------------------------------------------------------------
    always #(PERIOD / 2) clk = ~clk;

    task automatic periods(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic require(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, message);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    initial begin
        failures = 0;
        clk      = 1'b0;
        rst_n    = 1'b0;
        vok      = 1'b0;
        stop     = 1'b0;
        dip      = 1'b0;
        #(1.5 * PERIOD) rst_n = 1'b1;

        // start-up: VOUT domain asleep, low side switching
        startup_phases = relations.phases;
        startup_pulses = relations.ls_pulses;
        periods(8);
        require(relations.phases == startup_phases, "high side on while vok is low");
        require(relations.ls_pulses - startup_pulses >= 7, "low side not switching while vok is low");
        #(PERIOD / 4) vok = 1'b1;

        // bursts
        for (int index = 0; index < 24; index++) begin
            periods(1);
            #(PERIOD / 4) stop = (index % 6) >= 4;
        end
        stop = 1'b0;

        // missed trip, ended by the backstop
        force pos = 1'b1;
        periods(3);
        release pos;
        periods(1);

        // pos dips inside blanking
        repeat (3) begin
            @(posedge hs_on) #4 dip = 1'b1;
            #1 dip = 1'b0;
        end
        periods(1);

        // late phase, ended by the rising clock edge
        @(negedge clk);
        force lxhi = 1'b0;
        #(PERIOD / 2 - 30) force pos = 1'b1;
        force lxhi = 1'b1;
        @(posedge clk) #5;
        release lxhi;
        release pos;
        periods(2);

        // vok falls in the middle of a phase
        @(posedge hs_on) #4 vok = 1'b0;
        periods(2);
        vok = 1'b1;
        periods(2);

        // reset in the middle of a phase
        @(posedge hs_on) #4 rst_n = 1'b0;
        #(PERIOD) rst_n = 1'b1;
        periods(4);

        failures += relations.report();
        $display("failures = %0d", failures + relations.failures);
        $finish;
    end

    initial begin
        #(200 * PERIOD);
        $display("time limit reached");
        $display("failures = %0d", failures + relations.failures + 1);
        $finish;
    end

endmodule
