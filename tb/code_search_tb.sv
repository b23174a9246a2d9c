// Self-checking testbench of the code search against a behavioural LO from the model's equation.
`timescale 1ns/1fs
module code_search_tb;

`ifndef WINDOW
`define WINDOW 1024
`endif

    `include "lo_table.svh"

    localparam int  WINDOW      = `WINDOW;  // must match the design's
    localparam real REF_HZ      = 2.0e6;
    localparam real WINDOW_S    = WINDOW / REF_HZ;
    localparam real COUNT_HZ    = 16.0 / WINDOW_S;              // LO frequency of one count
    localparam real PI          = 3.14159265358979;
    localparam int  CYCLE_LIMIT = 32 * (WINDOW + 16);           // reference cycles a search may take
    localparam real MARGIN_HZ   = COUNT_HZ > 0.3e6 ? 3.0 * COUNT_HZ : 1.0e6;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        lo_div16 = 1'b0;
    logic        start = 1'b0;
    logic        fine_only = 1'b0;
    logic [16:0] target = '0;
    logic        load = 1'b0;
    logic [6:0]  coarse_in = '0;
    logic [6:0]  fine_in = '0;
    logic [6:0]  coarse;
    logic [6:0]  fine;
    logic [14:0] segment;
    logic        busy;
    logic        done;
    logic        no_lo;
    logic        above_range;
    logic        below_range;
    logic [16:0] count;

    int failures = 0;
    int unknown = 0;
    int part = 0;

    haltank_logic dut (.*);

    always #250 ref_clk = ~ref_clk;

    // BEHAVIOURAL LO
    // Edges are placed at absolute times kept in real arithmetic, so that a fine step, about
    // 0.1 ps of a half period of lo_div16, is resolved. Unknown codes keep the last frequency.
    typedef enum {RUNNING, HELD, FIXED} lo_mode_t;

    lo_mode_t lo_mode = RUNNING;
    real      fixed_hz = 1.0e9;
    real      offset_hz = 0.0;          // a drift, in one case only
    real      lo_hz = 2.44e9;
    real      edge_ns = 0.0;

    function automatic real frequency(input int coarse_code, input int fine_code);
        real capacitance = C_FIXED + coarse_capacitance(coarse_code) + fine_capacitance(fine_code);
        real omega_squared = 1.0 / (INDUCTANCE * capacitance) - (RESISTANCE / INDUCTANCE) ** 2;
        return $sqrt(omega_squared) / (2.0 * PI) + offset_hz;
    endfunction

    // Icarus 13 reads $isunknown of a concatenation as 1, so bits are counted instead.
    function automatic bit codes_known();
        return $countbits({coarse, fine}, 1'bx, 1'bz) == 0;
    endfunction

    always @(coarse, fine, lo_mode, fixed_hz, offset_hz)
        if (lo_mode == FIXED)
            lo_hz = fixed_hz;
        else if (codes_known())
            lo_hz = frequency(coarse, fine);

    // The LO restarts from the same phase once a search has set its first codes, so that a
    // case does not depend on the ones before it and two searches with the same inputs count alike.
    bit lo_align = 1'b0;

    task automatic align_lo();
        lo_align = 1'b1;
        disable lo_edge;
    endtask

    initial
        forever begin : lo_edge
            if (lo_align) begin
                lo_align = 1'b0;
                lo_div16 = 1'b0;
                edge_ns = $realtime;
            end
            if (lo_mode == HELD) begin
                @(lo_mode);
                edge_ns = $realtime;
            end else begin
                edge_ns += 8.0e9 / lo_hz;
                #(edge_ns - $realtime);
                if (lo_mode != HELD)
                    lo_div16 = ~lo_div16;
            end
        end

    // SETTLING BEFORE EACH WINDOW
    // The RTL's own window, so on the RTL alone.
`ifndef GATES
    realtime code_change = 0;

    always @(coarse, fine)
        code_change = $realtime;

    always @(posedge dut.search.window_open)
        if ($realtime - code_change < 20.0)
            fail("settling", $sformatf("window opened %0.1f ns after a code change", $realtime - code_change));
`endif

    // CHECKS
    task automatic fail(input string name, input string text);
        failures++;
        $display("FAIL %s: %s", name, text);
    endtask

    function automatic int goal_count(input real hz);
        return int'(hz * WINDOW_S / 16.0);
    endfunction

    function automatic real between(input int coarse_code, input int fine_code);
        return 0.5 * (frequency(coarse_code, fine_code) + frequency(coarse_code, fine_code + 1));
    endfunction

    // outputs other than the codes
    function automatic string flags();
        return $sformatf("busy %b done %b no_lo %b above_range %b below_range %b",
                         busy, done, no_lo, above_range, below_range);
    endfunction

    task automatic check_known(input string name);
        int bits = $countbits({coarse, fine, segment, busy, done, no_lo, above_range, below_range, count},
                              1'bx, 1'bz);
        logic [14:0] thermometer;
        unknown += bits;
        if (bits != 0)
            fail(name, $sformatf("%0d output bits unknown", bits));
        for (int i = 0; i < 15; i++)
            thermometer[i] = fine[6:3] > i;
        if (segment !== thermometer)
            fail(name, $sformatf("segment %h at fine %0d", segment, fine));
    endtask

    task automatic check_reset_values(input string name);
        $display("%s: codes %0d,%0d, count %0d, %s", name, coarse, fine, count, flags());
        check_known(name);
        if (coarse !== 7'd64 || fine !== 7'd64 || segment !== 15'h00ff || count !== '0
                || {busy, done, no_lo, above_range, below_range} !== 5'b0)
            fail(name, $sformatf("not at reset values: coarse %0d fine %0d segment %h count %0d %s",
                                 coarse, fine, segment, count, flags()));
    endtask

    task automatic check_flags(input string name, input logic [3:0] expected);
        if ({done, no_lo, above_range, below_range} !== expected || busy !== 1'b0)
            fail(name, flags());
    endtask

    // codes and flags where the search cannot land
    task automatic check_outcome(input string name, input int coarse_code, input int fine_code,
                                 input logic [3:0] expected);
        $display("%s: codes %0d,%0d, %s", name, coarse, fine, flags());
        check_known(name);
        if (coarse !== 7'(coarse_code) || fine !== 7'(fine_code))
            fail(name, $sformatf("codes %0d,%0d, not %0d,%0d", coarse, fine, coarse_code, fine_code));
        check_flags(name, expected);
    endtask

    // The comparison keeps a code while count >= target, so the search aims at the largest fine
    // code whose frequency is at least the target's. With a count that rounds either way it may
    // also end one code above that, and further only by what the count cannot tell apart.
    task automatic check_landing(input string name, input int goal, input bit centred);
        real goal_hz = goal * COUNT_HZ;
        int  ideal = -1;
        real found_hz, next_hz, step_hz;
        int  expected_count;

        check_known(name);
        if (!codes_known()) return;
        for (int code = 0; code < 128; code++)
            if (frequency(coarse, code) >= goal_hz)
                ideal = code;
        found_hz = frequency(coarse, fine);
        next_hz = fine < 127 ? frequency(coarse, fine + 1) : 0.0;
        step_hz = fine < 127 ? found_hz - next_hz : frequency(coarse, 126) - found_hz;
        $display("%s: target %0d (%.6f GHz), landed at %0d,%0d (%.6f GHz, %+.2f steps), ideal fine %0d",
                 name, goal, goal_hz / 1e9, coarse, fine, found_hz / 1e9, (found_hz - goal_hz) / step_hz, ideal);

        if (found_hz <= goal_hz - COUNT_HZ || next_hz >= goal_hz)
            fail(name, $sformatf("fine %0d is not within a step of the target (ideal %0d)", fine, ideal));
        if (centred && coarse != 0 && coarse != 127 && (fine < 32 || fine > 95))
            fail(name, $sformatf("fine %0d outside 32 to 95 at coarse %0d", fine, coarse));
        check_flags(name, 4'b1000);
        expected_count = int'(found_hz * WINDOW_S / 16.0);
        if (count > expected_count + 1 || count + 1 < expected_count)
            fail(name, $sformatf("count %0d, the codes give %0d", count, expected_count));
    endtask

    // STIMULUS
    task automatic reset_dut(input string name);
        rst_n = 1'b0;
        #(1000.0);
        check_reset_values({name, " (held)"});
        rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        check_reset_values({name, " (released)"});
    endtask

    task automatic load_codes(input int coarse_code, input int fine_code);
        @(negedge ref_clk);
        coarse_in = 7'(coarse_code);
        fine_in = 7'(fine_code);
        load = 1'b1;
        @(negedge ref_clk);
        load = 1'b0;
        @(negedge ref_clk);
    endtask

    // From cycle disturb_at, if above zero, a second start with the other mode, then a load.
    task automatic search(input string name, input int goal, input bit only_fine, output int cycles,
                          input int disturb_at = 0);
        @(negedge ref_clk);
        target = 17'(goal);
        fine_only = only_fine;
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        align_lo();
        cycles = 1;
        while (!(done === 1'b1 && busy === 1'b0) && cycles < CYCLE_LIMIT) begin
            if (disturb_at > 0) begin
                start = cycles == disturb_at;
                fine_only = cycles == disturb_at ? !only_fine : only_fine;
                load = cycles == disturb_at + 3;
                coarse_in = 7'd5;
                fine_in = 7'd5;
            end
            if (busy !== 1'b1)
                fail(name, $sformatf("busy low at cycle %0d before done", cycles));
            @(negedge ref_clk);
            cycles++;
        end
        start = 1'b0;
        load = 1'b0;
        fine_only = only_fine;
        if (cycles >= CYCLE_LIMIT)
            fail(name, $sformatf("no done after %0d reference cycles", cycles));
    endtask

    // CASES
    task automatic band_case(input string name, input real hz, output int cycles);
        int goal = goal_count(hz);
        search(name, goal, 1'b0, cycles);
        check_landing(name, goal, 1'b1);
    endtask

    task automatic band_cases();
        real targets[5] = '{2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9};
        int  cycles;
        foreach (targets[index])
            band_case($sformatf("band %.2f GHz", targets[index] / 1e9), targets[index], cycles);
    endtask

    // near the coarse ends, where fine cannot be re-centred
    task automatic end_cases();
        int cycles;
        band_case("coarse end 0", between(0, 20), cycles);
        band_case("coarse end 127", between(127, 110), cycles);
    endtask

    task automatic range_cases();
        int cycles;
        search("above all off", goal_count(frequency(0, 0) + MARGIN_HZ), 1'b0, cycles);
        check_outcome("above all off", 0, 0, 4'b1010);
        search("below all on", goal_count(frequency(127, 127) - MARGIN_HZ), 1'b0, cycles);
        check_outcome("below all on", 127, 127, 4'b1001);
    endtask

    // A fine-only search keeps coarse. Above fine 0 the LO is still too slow there.
    task automatic fine_range_cases();
        int cycles;
        load_codes(64, 64);
        search("fine only above fine 0", goal_count(frequency(64, 0) + MARGIN_HZ), 1'b1, cycles);
        check_outcome("fine only above fine 0", 64, 0, 4'b1010);
        search("fine only below fine 127", goal_count(frequency(64, 127) - MARGIN_HZ), 1'b1, cycles);
        check_outcome("fine only below fine 127", 64, 127, 4'b1001);
    endtask

    // firmware's hop from 63 to 64, then fine alone to the frequency before it
    task automatic hop_case();
        int cycles;
        int goal = goal_count(frequency(63, 110));
        load_codes(63, 110);
        load_codes(64, 64);
        if (coarse !== 7'd64 || fine !== 7'd64)
            fail("hop 63 to 64", $sformatf("load gave %0d,%0d, not 64,64", coarse, fine));
        search("hop 63 to 64", goal, 1'b1, cycles);
        if (coarse !== 7'd64)
            fail("hop 63 to 64", $sformatf("coarse moved to %0d", coarse));
        check_landing("hop 63 to 64", goal, 1'b0);
    endtask

    task automatic no_lo_cases();
        int cycles;

        // held from reset, so the counter's domain never leaves reset
        lo_mode = HELD;
        reset_dut("reset with the LO held");
        search("held from reset", goal_count(2.44e9), 1'b0, cycles);
        check_outcome("held from reset", 64, 64, 4'b1100);

        // stopped in the middle of a search's first window
        lo_mode = RUNNING;
        reset_dut("reset with the LO running");
        fork
            search("stopped in a window", goal_count(2.44e9), 1'b0, cycles);
            begin
                repeat (WINDOW / 2) @(negedge ref_clk);
                lo_mode = HELD;
            end
        join
        check_outcome("stopped in a window", 64, 64, 4'b1100);

        // below half the count at 2.2 GHz
        fixed_hz = 1.0e9;
        lo_mode = FIXED;
        search("slow LO", goal_count(2.44e9), 1'b0, cycles);
        check_outcome("slow LO", 64, 64, 4'b1100);
        lo_mode = RUNNING;
    endtask

    // The LO slows by 3.5 MHz between the coarse bit 0 window and the first fine window, as a
    // drift might, so that fine ends below 32 and coarse must step down by one from where the
    // coarse phase left it. Coarse changes at every decision from bit 6 to bit 1, and bit 0's
    // window follows the sixth change.
    task automatic drift_case();
        int       cycles;
        int       changes = 0;
        realtime  last = 0;
        bit [6:0] landed;
        fork
            search("drift before the fine phase", goal_count(2.44e9), 1'b0, cycles);
            begin
                @(posedge busy);
                @(negedge ref_clk);
                while (changes < 6) begin
                    @(coarse);
                    if ($realtime != last) changes++;
                    last = $realtime;
                end
                repeat (WINDOW + 2) @(posedge ref_clk);
                #(1.0);
                landed = coarse;
                offset_hz = -3.5e6;
            end
        join
        check_landing("drift before the fine phase", goal_count(2.44e9), 1'b1);
        if (coarse !== landed - 7'd1)
            fail("drift before the fine phase",
                 $sformatf("coarse %0d, not %0d", coarse, landed - 7'd1));
        offset_hz = 0.0;
    endtask

    // a reset in the second window of a search, then a search from reset
    task automatic reset_case();
        int cycles;
        fork
            search("reset in a window", goal_count(2.46e9), 1'b0, cycles);
            begin
                repeat (2 * WINDOW) @(negedge ref_clk);
                #(123.4);
                rst_n = 1'b0;
            end
        join_any
        wait (rst_n === 1'b0);
        disable fork;
        start = 1'b0;
        fine_only = 1'b0;
        #(600.0);
        check_reset_values("reset in a window (held)");
        rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        check_reset_values("reset in a window (released)");
        band_case("band 2.43 GHz after a reset", 2.43e9, cycles);
    endtask

    // a second start while busy, with the other mode and a load, changes nothing
    task automatic busy_case();
        int   goal = goal_count(2.45e9);
        int   undisturbed, disturbed;
        logic [6:0] coarse_found, fine_found;
        logic [16:0] count_found;

        band_case("band 2.45 GHz", 2.45e9, undisturbed);
        coarse_found = coarse;
        fine_found = fine;
        count_found = count;
        search("start while busy", goal, 1'b0, disturbed, 3 * WINDOW);
        check_landing("start while busy", goal, 1'b1);
        if (coarse !== coarse_found || fine !== fine_found)
            fail("start while busy", $sformatf("codes %0d,%0d, without the second start %0d,%0d",
                                               coarse, fine, coarse_found, fine_found));
        if (count !== count_found)
            fail("start while busy", $sformatf("count %0d, without the second start %0d", count, count_found));
        if (disturbed != undisturbed)
            fail("start while busy", $sformatf("%0d reference cycles, without the second start %0d",
                                               disturbed, undisturbed));
    endtask

    // no case should come near this
    initial begin
        #(1000.0 * (WINDOW + 16) * 500.0);
        fail("watchdog", $sformatf("bench still running at %0.3f ms", $realtime / 1e6));
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        void'($value$plusargs("part=%d", part));
        if (part < 0 || part > 3)
            fail("bench", $sformatf("no part %0d", part));
        reset_dut("reset");

        if (part == 0 || part == 1) begin
            band_cases();
        end
        if (part == 0 || part == 2) begin
            end_cases();
            range_cases();
            fine_range_cases();
            hop_case();
        end
        if (part == 0 || part == 3) begin
            busy_case();
            drift_case();
            reset_case();
            no_lo_cases();
        end

        $display("failures = %0d", failures);
        $display("x_outputs = %0d", unknown);
        $finish;
    end

endmodule
