// =============================================================================
// kazbo_model_tb.sv         phase logic inside the converter model
// =============================================================================
`timescale 1ns / 1ps

module kazbo_model_tb;

    localparam real PERIOD     = 1000.0;
    localparam real VOK_RISE   = 1.38;
    localparam real STARTUP_NS = 40000.0;

    int failures;
    int phases_before;
    int pulses_before;
    bit sequence_done;

    kazbo_model model ();

    kazbo_phase_checker relations (
        .clk     (model.phase.clk),
        .rst_n   (model.phase.rst_n),
        .stop    (model.phase.stop),
        .hs_off  (model.phase.hs_off),
        .vok     (model.phase.vok),
        .lxhi    (model.phase.lxhi),
        .pos     (model.phase.pos),
        .settled (model.phase.settled),
        .expired (model.phase.expired),
        .ls_on   (model.phase.ls_on),
        .hs_on   (model.phase.hs_on)
    );

    task automatic require(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, message);
        end
    endtask

    task automatic periods(input int count);
        repeat (count) @(posedge model.clk);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    // The model starts with VOUT below the power-on level, and vok, rst_n and
    // the detector are driven by name from here.
    initial begin
        failures      = 0;
        sequence_done = 1'b0;
        #0.001 model.vok = 1'b0;

        // start-up: VOUT domain asleep, low side switching
        phases_before = relations.phases;
        pulses_before = relations.ls_pulses;
        fork
            wait (model.v_out > VOK_RISE);
            #(STARTUP_NS);
        join_any
        disable fork;
        require(model.v_out > VOK_RISE, "VOUT did not reach the power-on level");
        require(relations.phases == phases_before, "high side on while vok is low");
        require(relations.ls_pulses - pulses_before >= 3, "low side not switching while vok is low");
        $display("vok rises at %0.1f ns, VOUT %0.3f V", $realtime, model.v_out);
        model.vok = 1'b1;

        // bursts in regulation
        periods(12);

        // missed trips, ended by the backstop
        repeat (2) begin
            @(posedge model.hs_on) force model.pos = 1'b1;
            @(negedge model.hs_on) release model.pos;
        end

        // pos dips inside blanking
        repeat (2) begin
            @(posedge model.hs_on) #2 force model.pos = 1'b0;
            #1 release model.pos;
        end

        // late phase, ended by the rising clock edge
        @(posedge model.clk) #1 force model.stop = 1'b0;
        @(negedge model.clk) force model.lxhi = 1'b0;
        release model.stop;
        #(PERIOD / 2 - 30) force model.pos = 1'b1;
        force model.lxhi = 1'b1;
        @(posedge model.clk) #5;
        release model.lxhi;
        release model.pos;
        periods(5);

        // vok falls in the middle of a phase
        @(posedge model.hs_on) #3 model.vok = 1'b0;
        periods(2);
        model.vok = 1'b1;
        periods(5);

        // reset in the middle of a phase
        @(posedge model.hs_on) #3 model.rst_n = 1'b0;
        #(PERIOD) model.rst_n = 1'b1;
        periods(10);

        sequence_done = 1'b1;
        $finish;
    end

    final begin
        if (!sequence_done) begin
            failures++;
            $display("FAIL: the model's run ended before the sequence");
        end
        failures += relations.report();
        $display("failures = %0d", failures + relations.failures);
    end

endmodule
