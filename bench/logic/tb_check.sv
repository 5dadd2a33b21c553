`timescale 1ns / 1ps

module tb_check;

    localparam real STEP_MV = 0.32;
    localparam int SETTLE = 8;
    localparam int WINDOW = 3;
    localparam int GROWTH = 3;
    localparam int WAKE_CYCLES = 10;
    localparam int WAIT_CYCLES = 64;
    localparam int SEARCH_CYCLES = 68;
    localparam int DECISION_CYCLES = SETTLE + 3;
    localparam int TIMEOUT_CYCLES = 200;
    localparam int LOSS_POINTS = 6;

    wire        clk;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       check = 1'b0;
    logic       ready = 1'b1;
    logic [5:0] fuse = 6'd0;
    logic       fuse_parity = 1'b0;
    logic [3:0] advance = 4'd0;
    logic       cmp;
    logic [5:0] code;
    logic       centre;
    logic       busy;
    logic       done;
    logic       saturated;
    logic       check_fail;
    logic       fuse_error;
    logic       free_clk = 1'b0;

    rt_trimctl dut (.*);

    always #500 free_clk = ~free_clk;
    assign clk = free_clk & clock_on;

    // comparator with its centring unit, half a step, and out forced high while ready is low
    real vos0_mv = 0.0;

    function automatic int count_of(input logic [5:0] value);
        return {26'd0, ~value[5], value[4:0]};
    endfunction

    function automatic logic [5:0] code_of(input int count);
        logic [5:0] bits;
        bits = 6'(count);
        return {~bits[5], bits[4:0]};
    endfunction

    function automatic real vos_mv(input int count, input logic centred);
        return vos0_mv - (count - 32) * STEP_MV + (centred === 1'b1 ? STEP_MV / 2.0 : 0.0);
    endfunction

    always @(code or centre or ready or vos0_mv)
        cmp = ready !== 1'b1 || vos_mv(count_of(code), centre) < 0.0;

    // a part whose centred search ends at count found, with its trip a fraction into the step above
    task automatic trim_part(input int found, input real fraction);
        vos0_mv = (found - 32) * STEP_MV + (fraction - 0.5) * STEP_MV;
    endtask

    task automatic blow(input int count);
        fuse = code_of(count);
        fuse_parity = ~^code_of(count);
    endtask

    // check bookkeeping
    `include "case_checks.svh"

    // One run from its input rising at a falling edge, watched on every rising edge until done. A run may
    // first wait for ready with centre low and the fuses on the pins. From its first count centre must
    // follow busy, and the counts are kept in order with their lengths.
    int run_busy_edge;
    int run_done_edge;
    int run_waits;
    int run_counts[$];
    int run_lengths[$];
    bit run_steady;

    task automatic watch_run(input int edges);
        bit seen_busy;
        bit seen_centre;
        seen_busy = 1'b0;
        seen_centre = 1'b0;
        run_busy_edge = -1;
        run_done_edge = -1;
        run_waits = 0;
        run_counts.delete();
        run_lengths.delete();
        run_steady = 1'b1;
        for (int edge_index = 0; edge_index < edges && run_done_edge < 0; edge_index++) begin
            @(posedge clk);
            #1;
            if (busy === 1'b1 && centre === 1'b0) begin
                run_waits++;
                if (seen_centre || code !== fuse) run_steady = 1'b0;
            end else if (centre !== busy) begin
                run_steady = 1'b0;
            end
            if (centre === 1'b1) seen_centre = 1'b1;
            if (busy === 1'b1 && centre === 1'b1) begin
                if (run_counts.size() == 0 || run_counts[$] != count_of(code)) begin
                    run_counts.push_back(count_of(code));
                    run_lengths.push_back(1);
                end else begin
                    run_lengths[run_lengths.size() - 1] = run_lengths[run_lengths.size() - 1] + 1;
                end
            end
            if (busy === 1'b1 && done !== 1'b0) run_steady = 1'b0;
            if (busy === 1'b1 && !seen_busy) begin
                seen_busy = 1'b1;
                run_busy_edge = edge_index;
            end else if (busy !== 1'b1 && seen_busy) begin
                if (done === 1'b1) run_done_edge = edge_index;
                else run_steady = 1'b0;
            end
        end
    endtask

    task automatic run_check;
        @(negedge clk) check = 1'b1;
        watch_run(TIMEOUT_CYCLES);
        @(negedge clk) check = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    task automatic run_search;
        @(negedge clk) start = 1'b1;
        watch_run(TIMEOUT_CYCLES);
        @(negedge clk) start = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    // the window at a fuse count, which grows with the code's magnitude
    function automatic int window(input int count);
        return WINDOW + GROWTH * (count < 32 ? 32 - count : count - 32) / 8;
    endfunction

    function automatic bit lower_inside(input int count);
        return count - window(count) >= 0;
    endfunction

    function automatic bit upper_inside(input int count);
        return count + window(count) + 1 <= 63;
    endfunction

    // the check's counts: below the fuse's count by the window, then above by the window and one
    function automatic string check_counts(input int count);
        string text;
        text = "";
        if (lower_inside(count)) text = $sformatf("%0d", count - window(count));
        if (upper_inside(count))
            text = {text, text == "" ? "" : " ", $sformatf("%0d", count + window(count) + 1)};
        return text;
    endfunction

    function automatic string seen_counts;
        string text;
        text = "";
        foreach (run_counts[k])
            text = {text, k == 0 ? "" : " ", $sformatf("%0d", run_counts[k])};
        return text;
    endfunction

    function automatic bit decisions_timed;
        foreach (run_lengths[k])
            if (run_lengths[k] != DECISION_CYCLES) return 1'b0;
        return 1'b1;
    endfunction

    // one check of a fuse count on a trimmed part: its counts, timing, verdict and the fuses back on the pins
    task automatic judge_check(input int count, input bit expect_fail, input string label);
        int decisions;
        decisions = lower_inside(count) + upper_inside(count);
        if (!passed(run_done_edge >= 0 && run_busy_edge == 2 && run_steady))
            fail($sformatf("%s busy at edge %0d, done at edge %0d, steady %0d", label, run_busy_edge,
                           run_done_edge, run_steady));
        if (!passed(seen_counts() == check_counts(count) && decisions_timed()
                    && run_done_edge == 2 + decisions * DECISION_CYCLES))
            fail($sformatf("%s checked counts %s, not %s, done at edge %0d", label, seen_counts(),
                           check_counts(count), run_done_edge));
        if (!passed(check_fail === expect_fail))
            fail($sformatf("%s check_fail %b, expected %b", label, check_fail, expect_fail));
        if (!passed(code === fuse && saturated === 1'b0 && centre === 1'b0 && busy === 1'b0))
            fail($sformatf("%s ends with code %b against fuse %b, saturated %b, centre %b, busy %b", label, code,
                           fuse, saturated, centre, busy));
    endtask

    // reset between edges and release at a falling edge
    task automatic reset_pulse;
        #250 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // edges after the run's input rises: in the first settling, at the first samples, at the second count,
    // late in the second decision, and for a search also in its last samples
    function automatic int loss_edge(input bit searching, input int index);
        case (index)
            0: return 3;
            1: return 10;
            2: return 12;
            3: return 18;
            4: return searching ? 40 : 19;
            default: return searching ? 64 : 20;
        endcase
    endfunction

    // start and check low, ready back, and the wake time over before the next run
    task automatic release_run;
        @(negedge clk);
        start = 1'b0;
        check = 1'b0;
        ready = 1'b1;
        repeat (WAKE_CYCLES + 4) @(negedge clk);
    endtask

    initial begin
        int count;
        int rises;
        bit last_busy;
        bit held;
        logic power_up_error;
        string phase_name;
        string mode_name;
        string late_name;

        // the fuses start intact, with no clock and before any reset
        clock_on = 1'b0;
        #1 power_up_error = fuse_error;

        // odd parity and the fuses on the pins with no clock, in reset and after it
        begin_case("fuse_parity");
        #4 rst_n = 1'b0;
        for (int phase = 0; phase < 2; phase++) begin
            phase_name = phase == 0 ? "in reset" : "after reset";
            if (phase == 1) begin
                clock_on = 1'b1;
                repeat (3) @(negedge clk);
                rst_n = 1'b1;
                repeat (4) @(negedge clk);
                clock_on = 1'b0;
            end
            for (int value = 0; value < 64; value++) begin
                for (int flipped = -1; flipped < 7; flipped++) begin
                    fuse = 6'(value);
                    fuse_parity = ~^fuse;
                    if (flipped == 6) fuse_parity = ~fuse_parity;
                    else if (flipped >= 0) fuse[flipped] = ~fuse[flipped];
                    #10;
                    if (!passed(fuse_error === (flipped >= 0) && code === fuse))
                        fail($sformatf("%s fuse %b parity %b shows fuse_error %b, code %b", phase_name, fuse,
                                       fuse_parity, fuse_error, code));
                end
            end
        end
        clock_on = 1'b1;
        repeat (WAKE_CYCLES + 4) @(negedge clk);
        end_case;

        // Every fuse intact, the state of an untrimmed part, raises fuse_error with the clock stopped, in
        // reset, idle and through a check. The pins carry code 0 whenever no run holds them.
        begin_case("fuse_intact");
        if (!passed(power_up_error === 1'b1))
            fail($sformatf("intact fuses at power-up show fuse_error %b", power_up_error));
        fuse = 6'd0;
        fuse_parity = 1'b0;
        @(negedge clk) clock_on = 1'b0;
        #10;
        if (!passed(fuse_error === 1'b1 && code === 6'd0))
            fail($sformatf("intact fuses with the clock stopped show fuse_error %b, code %b", fuse_error, code));
        rst_n = 1'b0;
        #10;
        if (!passed(fuse_error === 1'b1 && code === 6'd0))
            fail($sformatf("intact fuses in reset with no clock show fuse_error %b, code %b", fuse_error, code));
        clock_on = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        held = 1'b1;
        repeat (WAKE_CYCLES + 4) begin
            @(posedge clk);
            #1;
            if (fuse_error !== 1'b1 || code !== 6'd0) held = 1'b0;
        end
        if (!passed(held)) fail("intact fuses lose fuse_error or code 0 while idle with the clock running");
        trim_part(32, 0.5);
        held = 1'b1;
        @(negedge clk) check = 1'b1;
        repeat (2 * DECISION_CYCLES + 6) begin
            @(posedge clk);
            #1;
            if (fuse_error !== 1'b1) held = 1'b0;
        end
        if (!passed(held && done === 1'b1 && code === 6'd0))
            fail($sformatf("intact fuses through a check hold fuse_error %b, end with done %b, code %b", held,
                           done, code));
        @(negedge clk) check = 1'b0;
        repeat (3) @(negedge clk);
        end_case;

        // the right fuse count passes wherever the trip lies in its step
        begin_case("check_pass");
        for (int found = 0; found < 64; found++) begin
            if (!lower_inside(found) || !upper_inside(found)) continue;
            trim_part(found, (found % 7 + 0.5) / 7.0);
            blow(found);
            run_check;
            if (found == 32) $display("measure check_cycles %0d", run_done_edge);
            judge_check(found, 1'b0, $sformatf("count %0d", found));
        end
        end_case;

        // A fuse count within its own window of the part passes, one further fails, on each side. The
        // failing side is never the one left out near the ends.
        begin_case("check_window");
        for (int found = 2; found < 64; found += 6) begin
            trim_part(found, 0.5);
            for (int moved = -18; moved <= 18; moved++) begin
                count = found + moved;
                if (count < 0 || count > 63) continue;
                blow(count);
                run_check;
                judge_check(count, moved < -window(count) || moved > window(count),
                            $sformatf("part at count %0d with fuse count %0d", found, count));
            end
        end
        end_case;

        // near the ends one side falls outside 0..63 and only the other is decided
        begin_case("check_range");
        for (int found = 0; found < 64; found++) begin
            if (lower_inside(found) && upper_inside(found)) continue;
            trim_part(found, 0.9);
            blow(found);
            run_check;
            judge_check(found, 1'b0, $sformatf("count %0d", found));
            if (!passed(run_counts.size() == 1))
                fail($sformatf("count %0d decided %0d sides", found, run_counts.size()));
        end
        end_case;

        // a check while a search runs, and a start while a check runs, are ignored
        begin_case("check_busy");
        trim_part(41, 0.3);
        blow(20);
        rises = 0;
        last_busy = 1'b0;
        @(negedge clk) start = 1'b1;
        for (int edge_index = 0; edge_index < SEARCH_CYCLES + 20; edge_index++) begin
            @(negedge clk);
            start = edge_index < 3;
            check = (edge_index >= 5 && edge_index < 8) || (edge_index >= 60 && edge_index < 63);
            @(posedge clk);
            #1;
            if (busy === 1'b1 && last_busy !== 1'b1) rises++;
            last_busy = busy;
        end
        check = 1'b0;
        if (!passed(rises == 1 && count_of(code) == 41 && check_fail === 1'b0 && done === 1'b1))
            fail($sformatf("%0d runs for a start and two checks while busy, count %0d, check_fail %b", rises,
                           count_of(code), check_fail));
        blow(41);
        rises = 0;
        last_busy = 1'b0;
        @(negedge clk) check = 1'b1;
        for (int edge_index = 0; edge_index < 2 * DECISION_CYCLES + 20; edge_index++) begin
            @(negedge clk);
            check = edge_index < 3;
            start = (edge_index >= 5 && edge_index < 8) || (edge_index >= 18 && edge_index < 21);
            @(posedge clk);
            #1;
            if (busy === 1'b1 && last_busy !== 1'b1) rises++;
            last_busy = busy;
        end
        start = 1'b0;
        if (!passed(rises == 1 && code === fuse && check_fail === 1'b0 && saturated === 1'b0 && done === 1'b1))
            fail($sformatf("%0d runs for a check and two starts while busy, code %b, check_fail %b", rises, code,
                           check_fail));
        end_case;

        // reset mid-check puts the fuses back at once, and a check held high through release runs again
        begin_case("check_reset");
        trim_part(27, 0.6);
        blow(27);
        for (int k = 0; k < LOSS_POINTS; k++) begin
            @(negedge clk) check = 1'b1;
            repeat (loss_edge(1'b0, k)) @(posedge clk);
            #250 rst_n = 1'b0;
            #1;
            if (!passed(code === fuse && busy === 1'b0 && centre === 1'b0 && done === 1'b0
                        && check_fail === 1'b0))
                fail($sformatf("reset at edge %0d shows code %b, busy %b, centre %b, done %b, check_fail %b",
                               loss_edge(1'b0, k), code, busy, centre, done, check_fail));
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            watch_run(TIMEOUT_CYCLES);
            if (!passed(run_done_edge == 4 + WAKE_CYCLES + 2 * DECISION_CYCLES && check_fail === 1'b0
                        && code === fuse))
                fail($sformatf("check after reset at edge %0d done at edge %0d, check_fail %b",
                               loss_edge(1'b0, k), run_done_edge, check_fail));
            @(negedge clk) check = 1'b0;
            repeat (3) @(negedge clk);
        end
        end_case;

        // start and check with ready low wait with busy high, centre low and the fuses on the pins, then run
        // once ready has woken
        begin_case("ready_low");
        trim_part(45, 0.4);
        blow(45);
        for (int mode = 0; mode < 2; mode++) begin
            mode_name = mode == 0 ? "search" : "check";
            @(negedge clk) ready = 1'b0;
            repeat (3) @(negedge clk);
            if (mode == 0) start = 1'b1;
            else check = 1'b1;
            held = 1'b1;
            repeat (3) @(posedge clk);
            repeat (30) begin
                @(posedge clk);
                #1;
                if (busy !== 1'b1 || centre !== 1'b0 || done !== 1'b0 || code !== fuse) held = 1'b0;
            end
            if (!passed(held))
                fail($sformatf("%s with ready low shows busy %b, centre %b, done %b, code %b against fuse %b",
                               mode_name, busy, centre, done, code, fuse));
            @(negedge clk) ready = 1'b1;
            watch_run(TIMEOUT_CYCLES);
            if (!passed(run_done_edge == 2 + WAKE_CYCLES + (mode == 0 ? SEARCH_CYCLES - 2 : 2 * DECISION_CYCLES)
                        && run_waits == 2 + WAKE_CYCLES && run_steady))
                fail($sformatf("%s done %0d edges after ready rose, %0d edges waiting, steady %0d", mode_name,
                               run_done_edge, run_waits, run_steady));
            if (!passed(mode == 0 ? count_of(code) == 45 && saturated === 1'b0 : check_fail === 1'b0))
                fail($sformatf("%s after the wait ends at count %0d, saturated %b, check_fail %b", mode_name,
                               count_of(code), saturated, check_fail));
            @(negedge clk);
            start = 1'b0;
            check = 1'b0;
            repeat (3) @(negedge clk);
        end

        // ready low for less than the wake time still waits the whole wake time after it returns
        @(negedge clk) ready = 1'b0;
        @(negedge clk) check = 1'b1;
        repeat (4) @(negedge clk);
        ready = 1'b1;
        repeat (WAKE_CYCLES / 2) @(negedge clk);
        ready = 1'b0;
        @(negedge clk) ready = 1'b1;
        watch_run(TIMEOUT_CYCLES);
        if (!passed(run_done_edge == 2 + WAKE_CYCLES + 2 * DECISION_CYCLES && check_fail === 1'b0))
            fail($sformatf("check done %0d edges after ready returned, check_fail %b", run_done_edge,
                           check_fail));
        @(negedge clk) check = 1'b0;
        repeat (3) @(negedge clk);
        end_case;

        // A run gives up WAIT_CYCLES edges after busy rises if the wake time has not passed: a search at
        // count 0 with saturated, a check with check_fail and the fuses on the pins, both with done. Ready
        // returning so that the wake time ends on the last of those edges still runs, one edge later does not.
        begin_case("wait_bound");
        trim_part(29, 0.6);
        blow(29);
        for (int mode = 0; mode < 2; mode++) begin
            mode_name = mode == 0 ? "search" : "check";
            for (int late = 0; late < 3; late++) begin
                late_name = late == 0 ? "ready low throughout" : late == 1 ? "ready back in time" : "ready back late";
                @(negedge clk) ready = 1'b0;
                repeat (4) @(negedge clk);
                if (mode == 0) start = 1'b1;
                else check = 1'b1;
                fork
                    watch_run(TIMEOUT_CYCLES);
                    if (late > 0) begin
                        repeat (WAIT_CYCLES - WAKE_CYCLES + late - 1) @(posedge clk);
                        @(negedge clk) ready = 1'b1;
                    end
                join
                if (late == 1) begin
                    if (!passed(run_done_edge == 2 + WAIT_CYCLES
                                                 + (mode == 0 ? SEARCH_CYCLES - 2 : 2 * DECISION_CYCLES)
                                && run_waits == WAIT_CYCLES && run_steady))
                        fail($sformatf("%s with %s done at edge %0d, %0d edges waiting, steady %0d", mode_name,
                                       late_name, run_done_edge, run_waits, run_steady));
                    if (!passed(mode == 0 ? count_of(code) == 29 && saturated === 1'b0 && check_fail === 1'b0
                                          : code === fuse && check_fail === 1'b0 && saturated === 1'b0))
                        fail($sformatf("%s with %s ends with code %b, saturated %b, check_fail %b", mode_name,
                                       late_name, code, saturated, check_fail));
                end else begin
                    if (!passed(run_done_edge == 2 + WAIT_CYCLES && run_waits == WAIT_CYCLES
                                && run_counts.size() == 0 && run_steady))
                        fail($sformatf("%s with %s done at edge %0d, %0d edges waiting, %0d counts, steady %0d",
                                       mode_name, late_name, run_done_edge, run_waits, run_counts.size(),
                                       run_steady));
                    if (!passed(busy === 1'b0 && centre === 1'b0 && done === 1'b1
                                && (mode == 0 ? count_of(code) == 0 && saturated === 1'b1 && check_fail === 1'b0
                                              : code === fuse && check_fail === 1'b1 && saturated === 1'b0)))
                        fail($sformatf("%s with %s ends with code %b, busy %b, done %b, saturated %b, check_fail %b",
                                       mode_name, late_name, code, busy, done, saturated, check_fail));
                end
                if (mode == 1 && late == 0) $display("measure wait_cycles %0d", run_done_edge - 2);
                release_run;
            end
        end
        end_case;

        // ready falling mid-run ends a search at count 0 with saturated and a check with check_fail
        begin_case("ready_loss");
        trim_part(38, 0.5);
        blow(38);
        for (int mode = 0; mode < 2; mode++) begin
            for (int k = 0; k < LOSS_POINTS; k++) begin
                @(negedge clk);
                if (mode == 0) start = 1'b1;
                else check = 1'b1;
                repeat (loss_edge(mode == 0, k) + 1) @(negedge clk);
                ready = 1'b0;
                watch_run(10);
                if (mode == 0) begin
                    if (!passed(done === 1'b1 && busy === 1'b0 && centre === 1'b0 && saturated === 1'b1
                                && count_of(code) == 0 && check_fail === 1'b0))
                        fail($sformatf("search losing ready at edge %0d ends with done %b, saturated %b, count %0d",
                                       loss_edge(1'b1, k), done, saturated, count_of(code)));
                end else begin
                    if (!passed(done === 1'b1 && busy === 1'b0 && centre === 1'b0 && check_fail === 1'b1
                                && code === fuse && saturated === 1'b0))
                        fail($sformatf("check losing ready at edge %0d ends with done %b, check_fail %b, code %b",
                                       loss_edge(1'b0, k), done, check_fail, code));
                end
                if (!passed(run_done_edge >= 0 && run_done_edge <= 3))
                    fail($sformatf("run ends %0d edges after ready fell at edge %0d", run_done_edge,
                                   loss_edge(mode == 0, k)));
                release_run;
            end
        end

        // a search after a lost one trims normally, and a check after a search puts the fuses back
        run_search;
        if (!passed(count_of(code) == 38 && saturated === 1'b0 && done === 1'b1))
            fail($sformatf("search after a lost run ends at count %0d, saturated %b", count_of(code), saturated));
        blow(36);
        run_check;
        judge_check(36, 1'b0, "check of count 36 after a search");
        end_case;

        $display("summary checks=%0d failures=%0d", checks, failures);
        $finish(0);
    end

endmodule
