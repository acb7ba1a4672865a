// =============================================================================
// kazbo_phase_reset_tb.sv   phase logic reset test, unknown outputs
// =============================================================================
`timescale 1ns / 1ps

module kazbo_phase_reset_tb;

    localparam int PERIOD      = 1000;
    localparam int SEQUENCES   = 40;
    localparam int REPORT_MAX  = 20;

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

    int unsigned seed = 32'd20250;
    int          unknown_outputs;
    int          samples;
    bit          checking;

    kazbo_phase dut (.*);

    // ---------------------------------------------------------------------------
    // Output check, every nanosecond
    // ---------------------------------------------------------------------------
    always #1 if (checking) begin
        samples++;
        if ($isunknown(ls_on) || $isunknown(hs_on)) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_MAX)
                $display("unknown output at %0t ns: ls_on=%b hs_on=%b", $time, ls_on, hs_on);
        end
    end

    // ---------------------------------------------------------------------------
    // Stimulus helpers
    // ---------------------------------------------------------------------------
    function automatic logic random_bit();
        return logic'($urandom(seed) & 1);
    endfunction

    task automatic float_inputs(input logic value);
        {clk, rst_n, stop, hs_off, vok, lxhi, pos, settled, expired} = {9{value}};
    endtask

    // One converter period with events at random times in the low phase.
    task automatic random_period();
        int start;
        clk    = 1'b1;
        stop   = random_bit();
        hs_off = random_bit();
        #(PERIOD / 2);
        clk = 1'b0;
        repeat (8) begin
            #($urandom(seed) % 60 + 1);
            case ($urandom(seed) % 7)
                0: lxhi    = random_bit();
                1: pos     = random_bit();
                2: settled = random_bit();
                3: expired = random_bit();
                4: hs_off  = random_bit();
                5: stop    = random_bit();
                6: vok     = ($urandom(seed) % 8) != 0;
            endcase
        end
        #(PERIOD / 2 - 8 * 61);
        {lxhi, pos, settled, expired} = '0;
    endtask

    // One high-side phase with the delays in the order of the gate.
    task automatic directed_period(input int trip_ns, input bit backstop);
        clk    = 1'b1;
        stop   = 1'b0;
        hs_off = 1'b1;
        #(PERIOD / 2);
        clk    = 1'b0;
        hs_off = 1'b0;
        #2  lxhi    = 1'b1;
            pos     = 1'b1;
        #6  settled = 1'b1;
        if (backstop) begin
            #94 expired = 1'b1;
        end else begin
            #(trip_ns) pos = 1'b0;
        end
        #1  {settled, lxhi} = '0;
        #20 {expired, pos}  = '0;
        hs_off = 1'b1;
        #(PERIOD / 2 - 200);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    initial begin
        unknown_outputs = 0;
        samples         = 0;
        checking        = 1'b0;

        float_inputs(1'bz);
        #(PERIOD);
        float_inputs(1'bx);
        #(PERIOD);

        // reset with every other input unknown
        rst_n = 1'b0;
        vok   = 1'b0;
        #10 checking = 1'b1;
        #(PERIOD);
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);

        // release with known inputs
        {stop, hs_off, lxhi, pos, settled, expired} = 6'b010000;
        #(PERIOD / 4);
        rst_n = 1'b1;
        #(PERIOD / 4);
        vok = 1'b1;

        for (int sequence_index = 0; sequence_index < SEQUENCES; sequence_index++) begin
            directed_period(20 + sequence_index, sequence_index % 5 == 4);
            random_period();
        end

        // reset again in the middle of a phase
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #2 lxhi = 1'b1;
        #10 rst_n = 1'b0;
        #5 vok = 1'b0;
        #(PERIOD);

        checking = 1'b0;
        $display("checked %0d output samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
