`timescale 1ns / 1ps

module tb_search;

    localparam real STEP_MV = 0.32;
    localparam int SEARCH_CYCLES = 68;
    localparam int RELEASE_CYCLES = 2;
    localparam int WAKE_CYCLES = 10;
    localparam int TIMEOUT_CYCLES = 200;
    localparam int HOLD_CYCLES = 3 * SEARCH_CYCLES;
    localparam int BEYOND_PARTS = 3;
    localparam int RESET_POINTS = 6;
    localparam int TRIP_PARTS = 20000;
    localparam real TRIP_SIGMA_MV = 0.047;
    localparam int WIDE_PARTS = 1000;
    localparam real WIDE_SIGMA_MV = 0.16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [5:0] code;
    logic       busy;
    logic       done;
    logic       saturated;
    logic       check = 1'b0;
    logic       ready = 1'b1;
    logic [5:0] fuse = 6'd0;
    logic       fuse_parity = 1'b0;
    logic [3:0] advance = 4'd0;
    logic       centre;
    logic       check_fail;
    logic       fuse_error;

    rt_trimctl dut (.*);

    always #500 clk = ~clk;

    // comparator model
    real    vos0_mv = 0.0;
    real    sigma_mv = 0.0;
    real    noise_mv = 0.0;
    integer noise_seed = 20261;
    integer part_seed = 7;

    function automatic int count_of(input logic [5:0] value);
        return {26'd0, ~value[5], value[4:0]};
    endfunction

    function automatic real vos_mv(input int count);
        return vos0_mv - (count - 32) * STEP_MV;
    endfunction

    // a fresh noise draw before every rising edge, so the three samples of a bit are independent
    always @(negedge clk) noise_mv = sigma_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    always @(code or noise_mv or vos0_mv) cmp = vos_mv(count_of(code)) + noise_mv < 0.0;

    function automatic real beyond_mv(input int index);
        case (index)
            0: return 10.6;
            1: return 20.0;
            default: return 60.0;
        endcase
    endfunction

    // early, mid-search, at the last sample and after done
    function automatic int reset_edge(input int index);
        case (index)
            0: return 1;
            1: return 2;
            2: return 5;
            3: return 30;
            4: return 67;
            default: return 100;
        endcase
    endfunction

    // check bookkeeping
    `include "case_checks.svh"

    // Bounds on the final count under decision noise. A decision at a count whose noiseless Vos lies more
    // than 3 sigma from zero goes wrong on one sample with probability p = 1.35e-3 at most, and on a
    // majority of three with 3p^2 - 2p^3 = 5.5e-6 at most. While those decisions are right, the search
    // keeps a count between the largest N with Vos > 3 sigma (0 if none) and one below the smallest N with
    // Vos < -3 sigma, whatever happens at the counts in between. With sigma = 0 both bounds are the
    // expected count, the largest N with Vos still positive.
    task automatic bounds(output int low, output int high);
        real margin;
        margin = 3.0 * sigma_mv;
        low = 0;
        high = 63;
        for (int n = 0; n < 64; n++)
            if (vos_mv(n) > margin) low = n;
        for (int n = 63; n >= 0; n--)
            if (vos_mv(n) < -margin) high = n - 1;
        if (high < low) high = low;
    endtask

    // One search from start rising at a falling edge. Edge 0 is the first rising edge after it, and busy
    // must rise at edge 2 and done at edge 68. When the same falling edge releases reset, busy is later by
    // the reset synchroniser and done also by the wake time, which restarts with reset. While it waits,
    // centre stays low and the fuses stay on the pins.
    int search_delay;
    int search_busy_edge;
    int search_done_edge;
    int search_wake;
    bit search_steady;

    task automatic run_search(input bit keep_start, input bit release_reset);
        bit seen_busy;
        bit seen_centre;
        search_delay = release_reset ? RELEASE_CYCLES : 0;
        search_wake = release_reset ? WAKE_CYCLES : 0;
        search_busy_edge = -1;
        search_done_edge = -1;
        search_steady = 1'b1;
        seen_busy = 1'b0;
        seen_centre = 1'b0;
        @(negedge clk);
        start = 1'b1;
        if (release_reset) rst_n = 1'b1;
        for (int edge_index = 0; edge_index < TIMEOUT_CYCLES && search_done_edge < 0; edge_index++) begin
            @(posedge clk);
            #1;
            if (busy === 1'b1 && centre === 1'b0) begin
                if (seen_centre || code !== fuse) search_steady = 1'b0;
            end else if (centre !== busy) begin
                search_steady = 1'b0;
            end
            if (centre === 1'b1) seen_centre = 1'b1;
            if (check_fail !== 1'b0) search_steady = 1'b0;
            if (!seen_busy) begin
                if (busy === 1'b1) begin
                    seen_busy = 1'b1;
                    search_busy_edge = edge_index;
                    if (done !== 1'b0) search_steady = 1'b0;
                end else if (busy !== 1'b0) begin
                    search_steady = 1'b0;
                end
            end else if (done === 1'b1) begin
                search_done_edge = edge_index;
                if (busy !== 1'b0) search_steady = 1'b0;
            end else if (busy !== 1'b1 || done !== 1'b0) begin
                search_steady = 1'b0;
            end
        end
        if (!keep_start) begin
            @(negedge clk) start = 1'b0;
            repeat (3) @(negedge clk);
        end
    endtask

    // an empty label names the part by its offset and noise, formatted only on a failure
    task automatic judge_search(input string label);
        int low;
        int high;
        int count;
        string part;
        bounds(low, high);
        count = count_of(code);
        part = label;
        if (!(search_done_edge >= 0 && search_busy_edge == 2 + search_delay
              && search_done_edge == SEARCH_CYCLES + search_delay + search_wake && search_steady && count >= low
              && count <= high && saturated === (count == 0 || count == 63)) && label == "")
            part = $sformatf("vos0=%.4fmV sigma=%.3fmV", vos0_mv, sigma_mv);
        if (!passed(search_done_edge >= 0))
            fail($sformatf("%s no done within %0d cycles", part, TIMEOUT_CYCLES));
        if (!passed(search_busy_edge == 2 + search_delay
                    && search_done_edge == SEARCH_CYCLES + search_delay + search_wake && search_steady))
            fail($sformatf("%s busy at edge %0d, done at edge %0d, steady %0d", part, search_busy_edge,
                           search_done_edge, search_steady));
        if (!passed(^code !== 1'bx && count >= low && count <= high))
            fail($sformatf("%s count %0d outside %0d..%0d", part, count, low, high));
        if (!passed(saturated === (count == 0 || count == 63)))
            fail($sformatf("%s saturated %b at count %0d", part, saturated, count));
    endtask

    task automatic search_part(input real offset_mv, input real noise_sigma_mv);
        vos0_mv = offset_mv;
        sigma_mv = noise_sigma_mv;
        run_search(1'b0, 1'b0);
        judge_search("");
    endtask

    initial begin
        int held_code;
        bit held_saturated;
        bit held_ok;
        int busy_rises;
        bit last_busy;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (RELEASE_CYCLES + WAKE_CYCLES + 4) @(negedge clk);

        // noiseless parts across the range, both signs, a third of a step apart
        begin_case("sweep");
        for (int j = -100; j < 100; j++) begin
            search_part(STEP_MV * (j + 0.37) / 3.0, 0.0);
            if (j == -100) $display("measure search_cycles %0d", search_done_edge);
        end
        end_case;

        // parts beyond the trim range at both ends, noiseless and with noise
        begin_case("beyond");
        for (int k = 0; k < 2; k++) begin
            for (int side = -1; side <= 1; side += 2) begin
                for (int m = 0; m < BEYOND_PARTS; m++) begin
                    search_part(side * beyond_mv(m), k * WIDE_SIGMA_MV);
                    if (!passed(saturated === 1'b1 && count_of(code) == (side < 0 ? 0 : 63)))
                        fail($sformatf("vos0=%.2fmV ends at count %0d, saturated %b", side * beyond_mv(m),
                                       count_of(code), saturated));
                end
            end
        end
        end_case;

        // Parts with the trip half a step past a count, at 3.4 sigma from both neighbours. A majority of
        // three leaves the one allowed count about once in 1.5 million searches, one sample alone about
        // once in 1500.
        begin_case("noise_trip");
        for (int part = 0; part < TRIP_PARTS; part++)
            search_part(($dist_uniform(part_seed, -31, 30) + 0.5) * STEP_MV, TRIP_SIGMA_MV);
        end_case;

        // noise of half a step on parts anywhere in the range
        begin_case("noise_wide");
        for (int part = 0; part < WIDE_PARTS; part++)
            search_part($dist_uniform(part_seed, -960000, 960000) / 1.0e5, WIDE_SIGMA_MV);
        end_case;

        // start held high well past done; the part then moves, so a second search would show
        begin_case("held_start");
        vos0_mv = 1.23;
        sigma_mv = 0.0;
        run_search(1'b1, 1'b0);
        judge_search("vos0=1.2300mV held");
        if (!passed(count_of(code) == 35))
            fail($sformatf("held part ends at count %0d, not 35", count_of(code)));
        held_code = code;
        held_saturated = saturated;
        held_ok = 1'b1;
        busy_rises = 0;
        last_busy = busy;
        vos0_mv = -2.5;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1;
            if (busy === 1'b1 && last_busy !== 1'b1) busy_rises++;
            last_busy = busy;
            if (done !== 1'b1 || code !== held_code || saturated !== held_saturated) held_ok = 1'b0;
        end
        if (!passed(busy_rises == 0)) fail($sformatf("%0d searches while start was held", busy_rises));
        if (!passed(held_ok)) fail("done, code or saturated moved while start was held");
        @(negedge clk) start = 1'b0;
        repeat (3) @(negedge clk);
        search_part(-2.5, 0.0);
        end_case;

        // reset during a search, or after done, with start still high at release
        begin_case("reset_search");
        vos0_mv = -1.7;
        sigma_mv = 0.0;
        for (int k = 0; k < RESET_POINTS; k++) begin
            @(negedge clk) start = 1'b1;
            repeat (reset_edge(k)) @(posedge clk);
            #250 rst_n = 1'b0;
            #1;
            if (!passed(busy === 1'b0 && done === 1'b0 && code === fuse && saturated === 1'b0 && centre === 1'b0))
                fail($sformatf("reset at edge %0d leaves busy %b done %b code %0d saturated %b centre %b",
                               reset_edge(k), busy, done, code, saturated, centre));
            repeat (3) @(negedge clk);
            run_search(1'b0, 1'b1);
            judge_search($sformatf("restart after reset at edge %0d", reset_edge(k)));
            if (!passed(count_of(code) == 26))
                fail($sformatf("restart after reset at edge %0d ends at count %0d, not 26", reset_edge(k),
                               count_of(code)));
        end
        end_case;

        // start pulses while busy are ignored, and the search in progress finishes
        begin_case("busy_start");
        vos0_mv = 2.05;
        sigma_mv = 0.0;
        search_done_edge = -1;
        busy_rises = 0;
        last_busy = 1'b0;
        for (int edge_index = 0; edge_index < SEARCH_CYCLES + 100; edge_index++) begin
            @(negedge clk);
            start = edge_index < 3 || (edge_index >= 10 && edge_index < 13)
                    || (edge_index >= 40 && edge_index < 43) || (edge_index >= 66 && edge_index < 69);
            @(posedge clk);
            #1;
            if (busy === 1'b1 && last_busy !== 1'b1) busy_rises++;
            last_busy = busy;
            if (done === 1'b1 && search_done_edge < 0 && busy_rises > 0) search_done_edge = edge_index;
        end
        if (!passed(busy_rises == 1))
            fail($sformatf("%0d searches for one start and three pulses while busy", busy_rises));
        if (!passed(search_done_edge == SEARCH_CYCLES)) fail($sformatf("done at edge %0d", search_done_edge));
        if (!passed(count_of(code) == 38 && saturated === 1'b0 && done === 1'b1))
            fail($sformatf("ends at count %0d, saturated %b, done %b", count_of(code), saturated, done));
        start = 1'b0;
        end_case;

        $display("summary checks=%0d failures=%0d", checks, failures);
        $finish(0);
    end

endmodule
