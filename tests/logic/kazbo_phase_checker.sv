// =============================================================================
// kazbo_phase_checker.sv    phase logic relations, checked at every change
// =============================================================================
`timescale 1ns / 1ps

module kazbo_phase_checker (
    input logic clk,
    input logic rst_n,
    input logic stop,
    input logic hs_off,
    input logic vok,
    input logic lxhi,
    input logic pos,
    input logic settled,
    input logic expired,
    input logic ls_on,
    input logic hs_on
);

    localparam int  REPORT_MAX = 30;
    localparam real SETTLE     = 0.001;
    localparam real SAME_TIME  = 0.0005;

    int failures;
    int phases;
    int ended_by_trip;
    int ended_by_backstop;
    int ended_by_clock;
    int ended_by_vok;
    int ls_pulses;
    int blanked_trips;

    logic burst;
    logic window;
    logic armed;
    logic ended;
    logic trip;
    real  trip_fell_at;
    real  expired_fell_at;

    initial begin
        failures          = 0;
        phases            = 0;
        ended_by_trip     = 0;
        ended_by_backstop = 0;
        ended_by_clock    = 0;
        ended_by_vok      = 0;
        ls_pulses         = 0;
        blanked_trips     = 0;
        armed             = 1'b0;
        ended             = 1'b0;
        trip_fell_at      = -1.0;
        expired_fell_at   = -1.0;
    end

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_MAX)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // ---------------------------------------------------------------------------
    // Reference window
    // ---------------------------------------------------------------------------
    always @(posedge clk or negedge rst_n)
        if (!rst_n) burst <= 1'b0;
        else        burst <= ~stop;

    assign window = burst & ~clk & vok;
    assign trip   = settled & ~pos;

    // Cleared as the window opens, so that a phase ended by the closing edge
    // is still counted in its own window.
    always @(posedge window) begin
        armed = 1'b0;
        ended = 1'b0;
    end

    always @(posedge lxhi) if (window === 1'b1) armed = 1'b1;

    always @(negedge trip)    trip_fell_at    = $realtime;
    always @(negedge expired) expired_fell_at = $realtime;

    // Falls of pos inside blanking, which must leave the high side on
    always @(negedge pos) if (hs_on === 1'b1 && settled === 1'b0) blanked_trips++;

    // ---------------------------------------------------------------------------
    // Phase edges
    // ---------------------------------------------------------------------------
    always @(posedge hs_on) begin
        phases++;
        if (ended === 1'b1) fail("hs_on rose again in a window whose phase had ended");
    end

    always @(negedge hs_on) begin
        ended = 1'b1;
        if (clk === 1'b1 || rst_n === 1'b0)
            ended_by_clock++;
        else if (vok === 1'b0)
            ended_by_vok++;
        else if (trip === 1'b1 || $realtime - trip_fell_at < SAME_TIME)
            ended_by_trip++;
        else if (expired === 1'b1 || $realtime - expired_fell_at < SAME_TIME)
            ended_by_backstop++;
        else
            fail("hs_on fell without a trip after blanking, the backstop, the clock edge or vok low");
    end

    always @(posedge ls_on) ls_pulses++;

    // ---------------------------------------------------------------------------
    // Levels, once the logic has settled
    // ---------------------------------------------------------------------------
    // Unknown bits are found by a reduction XOR, because Icarus 13 returns 1
    // from $isunknown on a concatenation of known bits.
    always @(clk, rst_n, stop, hs_off, vok, lxhi, pos, settled, expired, ls_on, hs_on) begin
        #(SETTLE);
        if ((^{ls_on, hs_on}) === 1'bx && rst_n === 1'b1)
            fail($sformatf("unknown output: ls_on=%b hs_on=%b", ls_on, hs_on));
        if (hs_on === 1'b1 && ls_on === 1'b1)
            fail("ls_on and hs_on together");
        if (hs_on === 1'b1 && window !== 1'b1)
            fail("hs_on outside the window (burst, clk low, vok)");
        if (hs_on === 1'b1 && armed !== 1'b1)
            fail("hs_on before lxhi in this window");
        if (hs_on === 1'b1 && (trip === 1'b1 || expired === 1'b1))
            fail("hs_on stayed on after a trip after blanking or the backstop");
        if (window === 1'b1 && armed === 1'b1 && ended !== 1'b1 && hs_on !== 1'b1
                && trip !== 1'b1 && expired !== 1'b1)
            fail("hs_on missing in an armed window");
        if (ls_on !== (clk & burst & hs_off) && rst_n === 1'b1 && (^{clk, burst, hs_off}) !== 1'bx)
            fail($sformatf("ls_on=%b against clk & burst & hs_off = %b", ls_on, clk & burst & hs_off));
    end

    // ---------------------------------------------------------------------------
    // Coverage and summary
    // ---------------------------------------------------------------------------
    // Returns the number of sequences that the run did not reach.
    function automatic int report();
        int missing;
        $display("phases %0d: trip %0d, backstop %0d, clock edge or reset %0d, vok low %0d",
                 phases, ended_by_trip, ended_by_backstop, ended_by_clock, ended_by_vok);
        $display("low-side pulses %0d, falls of pos inside blanking %0d", ls_pulses, blanked_trips);
        missing = 0;
        if (ended_by_trip == 0)     begin missing++; $display("FAIL: no phase ended at a trip");              end
        if (ended_by_backstop == 0) begin missing++; $display("FAIL: no phase ended at the backstop");        end
        if (ended_by_clock == 0)    begin missing++; $display("FAIL: no phase ended at the clock edge");      end
        if (ended_by_vok == 0)      begin missing++; $display("FAIL: no phase ended at vok low");             end
        if (ls_pulses == 0)         begin missing++; $display("FAIL: the low side never switched");           end
        if (blanked_trips == 0)     begin missing++; $display("FAIL: no fall of pos inside blanking");        end
        return missing;
    endfunction

endmodule
