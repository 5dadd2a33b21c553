`timescale 1ns / 1ps

module tb_advance;

    localparam real STEP_MV = 0.32;
    localparam int SETTLE = 8;
    localparam int WINDOW = 3;
    localparam int GROWTH = 3;
    localparam int RELEASE_CYCLES = 2;
    localparam int WAKE_CYCLES = 10;
    localparam int SEARCH_CYCLES = 68;
    localparam int DECISION_CYCLES = SETTLE + 3;
    localparam int TIMEOUT_CYCLES = 200;
    localparam int POWER_UP_ADVANCE = 11;

    wire        clk;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       check = 1'b0;
    logic       ready = 1'b1;
    logic [5:0] fuse = 6'd0;
    logic       fuse_parity = 1'b0;
    logic [3:0] advance = 4'(POWER_UP_ADVANCE);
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

    // the count on the pins of an idle part
    function automatic int advanced(input int count, input int k);
        return count + k > 63 ? 63 : count + k;
    endfunction

    // The times at which the pins move, and whether one was not a rising clock edge. Icarus updates the
    // bits of a concatenation as separate events, so events at one time count once.
    realtime last_rise = -1.0;
    realtime last_move = -1.0;
    int      pin_changes = 0;
    bit      off_edge = 1'b0;

    always @(posedge clk) last_rise = $realtime;

    always @(code) begin
        if ($realtime != last_move) pin_changes++;
        last_move = $realtime;
        if ($realtime != last_rise) off_edge = 1'b1;
    end

    // check bookkeeping
    `include "case_checks.svh"

    // One run from its input rising at a falling edge, watched on every rising edge until done. The pins
    // must carry the fuses while it waits for ready, and its counts are kept in order with their lengths.
    int run_busy_edge;
    int run_done_edge;
    int run_waits;
    int run_counts[$];
    int run_lengths[$];
    bit run_steady;
    int run_done_count;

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
        run_done_count = -1;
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
                if (done === 1'b1) begin
                    run_done_edge = edge_index;
                    run_done_count = count_of(code);
                end else begin
                    run_steady = 1'b0;
                end
            end
        end
    endtask

    // advance moves on every falling edge of a run when asked, and settles at k once it is done
    task automatic run_input(input bit searching, input int k, input bit moving);
        @(negedge clk);
        if (searching) start = 1'b1;
        else check = 1'b1;
        fork
            watch_run(TIMEOUT_CYCLES);
            if (moving)
                for (int edge_index = 0; edge_index < TIMEOUT_CYCLES && run_done_edge < 0; edge_index++)
                    @(negedge clk) advance = 4'(edge_index * 7 + 3);
        join
        @(negedge clk);
        start = 1'b0;
        check = 1'b0;
        advance = 4'(k);
        repeat (3) @(negedge clk);
    endtask

    function automatic string seen_counts;
        string text;
        text = "";
        foreach (run_counts[n])
            text = {text, n == 0 ? "" : " ", $sformatf("%0d", run_counts[n])};
        return text;
    endfunction

    function automatic bit decisions_timed;
        foreach (run_lengths[n])
            if (run_lengths[n] != DECISION_CYCLES) return 1'b0;
        return 1'b1;
    endfunction

    // the centred search's counts on this part with nothing added, and where it ends
    task automatic search_counts(output string text, output int found);
        found = 0;
        text = "";
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            found |= 1 << bit_index;
            text = {text, text == "" ? "" : " ", $sformatf("%0d", found)};
            if (vos_mv(found, 1'b1) < 0.0) found &= ~(1 << bit_index);
        end
    endtask

    // the window at a fuse count and the check's counts there with nothing added
    function automatic int window(input int count);
        return WINDOW + GROWTH * (count < 32 ? 32 - count : count - 32) / 8;
    endfunction

    function automatic int sides(input int count);
        return (count - window(count) >= 0) + (count + window(count) + 1 <= 63);
    endfunction

    function automatic string check_counts(input int count);
        string text;
        text = "";
        if (count - window(count) >= 0) text = $sformatf("%0d", count - window(count));
        if (count + window(count) + 1 <= 63)
            text = {text, text == "" ? "" : " ", $sformatf("%0d", count + window(count) + 1)};
        return text;
    endfunction

    // with no clock an idle part shows the fuses whatever advance carries, and its flags low
    task automatic idle_fuses(input string label);
        for (int count = 0; count < 64; count += 9) begin
            blow(count);
            #10;
            if (!passed(code === fuse && busy === 1'b0 && centre === 1'b0 && done === 1'b0 && saturated === 1'b0))
                fail($sformatf("%s with advance %0d shows code %b against fuse %b, flags %b%b%b%b", label, advance,
                               code, fuse, busy, centre, done, saturated));
        end
    endtask

    // after release the fuses stay on the pins until k is taken on the edge after the synchroniser's
    task automatic judge_release(input int count, input int k, input string label);
        for (int edge_index = 1; edge_index <= RELEASE_CYCLES + 2; edge_index++) begin
            @(posedge clk);
            #1;
            if (!passed(count_of(code) == (edge_index <= RELEASE_CYCLES ? count : advanced(count, k))
                        && ^code !== 1'bx))
                fail($sformatf("%s edge %0d after release shows count %0d with fuse count %0d and advance %0d",
                               label, edge_index, count_of(code), count, k));
        end
    endtask

    // One change of advance on an idle part, at a set point of the cycle. The pins keep the old count until
    // the next rising edge and then move once, all six together, and stay for the following cycle.
    task automatic step_advance(input int count, input int k, input int point);
        int old_count;
        bit kept;
        case (point)
            0: begin
                @(posedge clk);
                #1;
            end
            1: @(negedge clk);
            default: begin
                @(negedge clk);
                #499;
            end
        endcase
        old_count = count_of(code);
        pin_changes = 0;
        off_edge = 1'b0;
        advance = 4'(k);
        kept = 1'b1;
        fork
            @(posedge clk);
            forever begin
                #0.25;
                if (code !== code_of(old_count)) kept = 1'b0;
            end
        join_any
        disable fork;
        if (!passed(kept && pin_changes == 0))
            fail($sformatf("advance %0d set at point %0d reaches the pins before the edge (%0d changes)", k, point,
                           pin_changes));
        #1;
        if (!passed(count_of(code) == advanced(count, k)))
            fail($sformatf("advance %0d at point %0d shows count %0d, not %0d", k, point, count_of(code),
                           advanced(count, k)));
        @(posedge clk);
        #1;
        if (!passed(pin_changes == (old_count != advanced(count, k)) && !off_edge
                    && count_of(code) == advanced(count, k)))
            fail($sformatf("advance %0d at point %0d moves the pins %0d times, off an edge %b, from count %0d",
                           k, point, pin_changes, off_edge, old_count));
    endtask

    initial begin
        string expected;
        int found;
        int count;
        bit held;

        // reset with no clock ever, and advance high from power-up
        begin_case("reset_fuses");
        #100 rst_n = 1'b0;
        idle_fuses("in reset");
        #100 rst_n = 1'b1;
        idle_fuses("after reset");
        blow(40);
        #10 clock_on = 1'b1;
        judge_release(40, POWER_UP_ADVANCE, "first clock");
        end_case;

        // every fuse count with every k, on a part that has not run
        begin_case("advance_sum");
        for (int k = 0; k < 16; k++) begin
            @(negedge clk) advance = 4'(k);
            @(posedge clk);
            #1;
            for (count = 0; count < 64; count++) begin
                blow(count);
                #1;
                if (!passed(count_of(code) == advanced(count, k) && ^code !== 1'bx && (k != 0 || code === fuse)))
                    fail($sformatf("fuse count %0d with advance %0d shows count %0d", count, k, count_of(code)));
            end
        end
        end_case;

        // counts past 63 stop there, with no flag raised
        begin_case("advance_clip");
        for (int n = 0; n < 6; n++) begin
            case (n)
                0: count = 48;
                1: count = 49;
                2: count = 55;
                3: count = 62;
                4: count = 63;
                default: count = 31;
            endcase
            @(negedge clk);
            blow(count);
            advance = 4'd15;
            repeat (2) @(posedge clk);
            #1;
            if (!passed(count_of(code) == (count + 15 > 63 ? 63 : count + 15) && saturated === 1'b0
                        && done === 1'b0 && busy === 1'b0 && check_fail === 1'b0 && fuse_error === 1'b0))
                fail($sformatf("fuse count %0d with advance 15 shows count %0d, saturated %b, done %b, busy %b",
                               count, count_of(code), saturated, done, busy));
        end
        @(negedge clk) advance = 4'd1;
        blow(63);
        repeat (2) @(posedge clk);
        #1;
        if (!passed(count_of(code) == 63 && saturated === 1'b0))
            fail($sformatf("fuse count 63 with advance 1 shows count %0d, saturated %b", count_of(code), saturated));
        end_case;

        // Changes of k on an idle part at 28, across the major carry and to both ends, set just after a
        // rising edge, at a falling edge and just before a rising edge. A pulse between edges never shows.
        begin_case("advance_timing");
        @(negedge clk) advance = 4'd3;
        blow(28);
        repeat (2) @(negedge clk);
        for (int point = 0; point < 3; point++) begin
            step_advance(28, 4, point);
            step_advance(28, 3, point);
            step_advance(28, 0, point);
            step_advance(28, 15, point);
            step_advance(28, 15, point);
            step_advance(28, 1, point);
        end
        blow(50);
        step_advance(50, 13, 1);
        step_advance(50, 14, 1);
        step_advance(50, 2, 1);
        @(negedge clk);
        pin_changes = 0;
        #50 advance = 4'd9;
        #400 advance = 4'd2;
        repeat (2) @(posedge clk);
        #1;
        if (!passed(pin_changes == 0 && count_of(code) == 52))
            fail($sformatf("a pulse of advance between edges moves the pins %0d times, count %0d", pin_changes,
                           count_of(code)));
        end_case;

        // A search with k set before start, held and then moving on every edge, decides as with nothing
        // added, and its result then takes k until the next reset.
        begin_case("advance_search");
        blow(5);
        for (int n = 0; n < 4; n++) begin
            int k;
            case (n)
                0: begin trim_part(20, 0.4); k = 15; end
                1: begin trim_part(45, 0.6); k = 9; end
                2: begin trim_part(57, 0.3); k = 15; end
                default: begin trim_part(3, 0.5); k = 1; end
            endcase
            search_counts(expected, found);
            for (int moving = 0; moving < 2; moving++) begin
                @(negedge clk) advance = 4'(k);
                repeat (2) @(negedge clk);
                run_input(1'b1, k, moving);
                if (!passed(run_done_edge == SEARCH_CYCLES && run_busy_edge == 2 && run_steady
                            && decisions_timed() && seen_counts() == expected))
                    fail($sformatf("search with advance %0d, moving %0d, set counts %s, not %s, done at edge %0d",
                                   k, moving, seen_counts(), expected, run_done_edge));
                if (!passed(moving || run_done_count == advanced(found, k)))
                    fail($sformatf("search ending at %0d with advance %0d shows count %0d at done", found, k,
                                   run_done_count));
                if (!passed(count_of(code) == advanced(found, k) && saturated === 1'b0 && done === 1'b1))
                    fail($sformatf("search ending at %0d with advance %0d shows count %0d, saturated %b", found, k,
                                   count_of(code), saturated));
            end
            @(negedge clk) advance = 4'd0;
            repeat (2) @(posedge clk);
            #1;
            if (!passed(count_of(code) == found))
                fail($sformatf("search result %0d with advance 0 shows count %0d", found, count_of(code)));
        end
        end_case;

        // A check with k set decides at the fuse's own counts, so a fuse that k would bring inside the
        // window still fails. The pins carry the fuses alone while it waits for ready.
        begin_case("advance_check");
        for (int n = 0; n < 5; n++) begin
            int k;
            bit expect_fail;
            case (n)
                0: begin trim_part(27, 0.6); count = 27; k = 7; end
                1: begin trim_part(40, 0.5); count = 40; k = 15; end
                2: begin trim_part(55, 0.2); count = 55; k = 15; end
                3: begin trim_part(40, 0.5); count = 30; k = 7; end
                default: begin trim_part(20, 0.5); count = 28; k = 15; end
            endcase
            expect_fail = n >= 3;
            blow(count);
            for (int moving = 0; moving < 2; moving++) begin
                @(negedge clk) advance = 4'(k);
                repeat (2) @(negedge clk);
                run_input(1'b0, k, moving);
                if (!passed(run_done_edge == 2 + sides(count) * DECISION_CYCLES && run_busy_edge == 2 && run_steady
                            && decisions_timed() && seen_counts() == check_counts(count)))
                    fail($sformatf("check of %0d with advance %0d, moving %0d, set counts %s, not %s", count, k,
                                   moving, seen_counts(), check_counts(count)));
                if (!passed(check_fail === expect_fail && done === 1'b1 && saturated === 1'b0
                            && count_of(code) == advanced(count, k)))
                    fail($sformatf("check of %0d with advance %0d ends with check_fail %b, count %0d", count, k,
                                   check_fail, count_of(code)));
            end
        end

        @(negedge clk) ready = 1'b0;
        blow(33);
        advance = 4'd6;
        repeat (3) @(negedge clk);
        check = 1'b1;
        held = 1'b1;
        repeat (3) @(posedge clk);
        repeat (20) begin
            @(posedge clk);
            #1;
            if (busy !== 1'b1 || centre !== 1'b0 || code !== fuse) held = 1'b0;
        end
        if (!passed(held))
            fail($sformatf("check waiting for ready with advance 6 shows busy %b, centre %b, code %b against fuse %b",
                           busy, centre, code, fuse));
        trim_part(33, 0.5);
        @(negedge clk) ready = 1'b1;
        watch_run(TIMEOUT_CYCLES);
        if (!passed(run_done_edge == 2 + WAKE_CYCLES + 2 * DECISION_CYCLES && run_waits == 2 + WAKE_CYCLES
                    && check_fail === 1'b0 && count_of(code) == 39 && run_steady && seen_counts() == check_counts(33)))
            fail($sformatf("check after the wait ends with check_fail %b, count %0d, counts %s", check_fail,
                           count_of(code), seen_counts()));
        @(negedge clk) check = 1'b0;
        repeat (3) @(negedge clk);
        end_case;

        // reset drops both k and a search's result at once, and k returns after release
        begin_case("advance_reset");
        trim_part(50, 0.5);
        blow(12);
        advance = 4'd8;
        run_input(1'b1, 8, 1'b0);
        if (!passed(count_of(code) == 58))
            fail($sformatf("search ending at 50 with advance 8 shows count %0d", count_of(code)));
        #250 rst_n = 1'b0;
        #1;
        if (!passed(code === fuse && busy === 1'b0 && done === 1'b0))
            fail($sformatf("reset with advance 8 shows code %b against fuse %b", code, fuse));
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        judge_release(12, 8, "reset after a search");
        end_case;

        $display("summary checks=%0d failures=%0d", checks, failures);
        $finish(0);
    end

endmodule
