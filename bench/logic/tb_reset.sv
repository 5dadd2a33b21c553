`timescale 1ns / 1ps

module tb_reset;

    // part index bits: run input level, cmp level, clock running from power-up, check in place of start
    localparam int PARTS = 16;
    localparam int WIDTH = 12;
    localparam int SEARCH_CYCLES = 68;
    localparam int RELEASE_CYCLES = 2;
    localparam int WAKE_CYCLES = 10;

    logic                     clk = 1'b0;
    logic                     clock_on = 1'b0;
    logic                     rst_n = 1'b1;
    logic                     pulse = 1'b0;
    wire  [WIDTH*PARTS-1:0]   outputs;

    always #500 clk = ~clk;

    // Fuses put the count 10 + 2i on part i. The check parts, from part 8, have both sides of their window
    // inside 0..63, so a check at a fixed cmp level fails. Every third part has a parity error.
    function automatic logic [5:0] part_fuse(input int index);
        logic [5:0] count;
        count = 6'(10 + 2 * index);
        return {~count[5], count[4:0]};
    endfunction

    function automatic logic part_parity_error(input int index);
        return index % 3 == 0;
    endfunction

    for (genvar i = 0; i < PARTS; i++) begin : part
        wire       part_clk = (i & 4) ? clk : clk & clock_on;
        wire       part_run = (i & 1) ? 1'b1 : pulse;
        wire       part_cmp = (i & 2) ? 1'b1 : 1'b0;
        wire       part_start = (i & 8) ? 1'b0 : part_run;
        wire       part_check = (i & 8) ? part_run : 1'b0;
        localparam logic [5:0] FUSE_COUNT = 6'(10 + 2 * i);
        localparam bit PARITY_ERROR = i % 3 == 0;
        wire [5:0] part_fuse_bits = {~FUSE_COUNT[5], FUSE_COUNT[4:0]};

        rt_trimctl dut (
            .clk        (part_clk),
            .rst_n      (rst_n),
            .start      (part_start),
            .check      (part_check),
            .ready      (1'b1),
            .fuse       (part_fuse_bits),
            .fuse_parity(~^part_fuse_bits ^ PARITY_ERROR),
            .advance    (4'd0),
            .cmp        (part_cmp),
            .code       (outputs[WIDTH*i +: 6]),
            .centre     (outputs[WIDTH*i + 6]),
            .busy       (outputs[WIDTH*i + 7]),
            .done       (outputs[WIDTH*i + 8]),
            .saturated  (outputs[WIDTH*i + 9]),
            .check_fail (outputs[WIDTH*i + 10]),
            .fuse_error (outputs[WIDTH*i + 11])
        );
    end

    // outputs of an idle part after reset
    function automatic logic [WIDTH-1:0] reset_outputs(input int index);
        return {part_parity_error(index), 5'b00000, part_fuse(index)};
    endfunction

    function automatic logic [WIDTH-1:0] part_outputs(input int index);
        return outputs[WIDTH*index +: WIDTH];
    endfunction

    function automatic int unknown_bits(input logic [WIDTH-1:0] value);
        int count = 0;
        for (int k = 0; k < WIDTH; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
        return count;
    endfunction

    // check bookkeeping
    string case_name;
    int    case_checks;
    int    case_failures;
    int    checks = 0;
    int    failures = 0;
    int    points = 0;
    int    unknown = 0;

    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    task automatic check(input bit ok, input string detail);
        case_checks++;
        checks++;
        if (!ok) begin
            case_failures++;
            failures++;
            $display("fail %s %s", case_name, detail);
        end
    endtask

    task automatic end_case;
        $display("case %s checks=%0d failures=%0d", case_name, case_checks, case_failures);
    endtask

    // every part's unknown output bits, and the reset values while rst_n is low
    task automatic checkpoint(input string name, input bit in_reset);
        logic [WIDTH-1:0] value;
        for (int i = 0; i < PARTS; i++) begin
            value = part_outputs(i);
            points++;
            unknown += unknown_bits(value);
            $display("point %s/part%0d unknown=%0d", name, i, unknown_bits(value));
            if (in_reset)
                check(value === reset_outputs(i),
                      $sformatf("%s part%0d fuse_error, check_fail, saturated, done, busy, centre, code = %b",
                                name, i, value));
        end
    endtask

    // assert between edges, hold for two edges, release between edges and watch three more
    task automatic reset_cycle(input string name);
        #250 rst_n = 1'b0;
        #1 checkpoint({name, "_asserted"}, 1'b1);
        for (int k = 1; k <= 2; k++) begin
            @(posedge clk);
            #1 checkpoint($sformatf("%s_held%0d", name, k), 1'b1);
        end
        @(negedge clk);
        #100 rst_n = 1'b1;
        for (int k = 1; k <= 3; k++) begin
            @(posedge clk);
            #1 checkpoint($sformatf("%s_released%0d", name, k), 1'b0);
        end
    endtask

    // Runs pulse once the wake time after release is over, so that the parts with the level held high
    // leave the wait one edge ahead of the pulsed parts.
    task automatic pulse_start;
        repeat (1 + WAKE_CYCLES) @(negedge clk);
        pulse = 1'b1;
        repeat (3) @(negedge clk);
        pulse = 1'b0;
    endtask

    initial begin
        logic [WIDTH-1:0] first;

        // every register starts unknown with the inputs defined, while the parity needs none
        #10;
        begin_case("x_start");
        for (int i = 0; i < PARTS; i++) begin
            first = part_outputs(i);
            check(unknown_bits({1'b0, first[WIDTH-2:0]}) == WIDTH - 1 && first[WIDTH-1] === part_parity_error(i),
                  $sformatf("part%0d starts with outputs %b, not all unknown but fuse_error", i, first));
        end
        end_case;

        // power-up reset, before any edge on parts 0..3 and after three edges on parts 4..7
        begin_case("reset_values");
        repeat (3) @(posedge clk);
        #250 rst_n = 1'b0;
        #1 checkpoint("powerup_asserted", 1'b1);
        @(negedge clk) clock_on = 1'b1;
        for (int k = 1; k <= 2; k++) begin
            @(posedge clk);
            #1 checkpoint($sformatf("powerup_held%0d", k), 1'b1);
        end
        @(negedge clk);
        #100 rst_n = 1'b1;
        for (int k = 1; k <= 3; k++) begin
            @(posedge clk);
            #1 checkpoint($sformatf("powerup_released%0d", k), 1'b0);
        end

        // Mid-check, mid-search, in the last bit's samples and after done. The parts with the level high
        // run one edge ahead of the pulsed parts, so the third assertion meets the second sample on one
        // group and the third on the other.
        pulse_start;
        repeat (12) @(posedge clk);
        reset_cycle("mid_check");
        pulse_start;
        repeat (25) @(posedge clk);
        reset_cycle("mid_search");
        pulse_start;
        repeat (SEARCH_CYCLES - 4) @(posedge clk);
        reset_cycle("last_bit");
        pulse_start;
        repeat (SEARCH_CYCLES + 30) @(posedge clk);
        reset_cycle("done");
        end_case;

        // Parts with start held high search again after release and end saturated, and parts with check
        // held high check again and fail with the fuses back on the pins.
        begin_case("restart");
        repeat (SEARCH_CYCLES + RELEASE_CYCLES + WAKE_CYCLES + 10) @(posedge clk);
        for (int i = 0; i < PARTS; i += 2) begin
            check(part_outputs(i) === reset_outputs(i),
                  $sformatf("part%0d with the level low left reset with outputs %b", i, part_outputs(i)));
            if (i & 8)
                check(part_outputs(i + 1) === (reset_outputs(i + 1) | 12'b0101_0000_0000),
                      $sformatf("part%0d with check high shows outputs %b", i + 1, part_outputs(i + 1)));
            else
                check(part_outputs(i + 1) === (reset_outputs(i + 1) & 12'b1000_0000_0000
                                              | ((i & 2) ? 12'b0011_0010_0000 : 12'b0011_0001_1111)),
                      $sformatf("part%0d with start high shows outputs %b", i + 1, part_outputs(i + 1)));
        end
        end_case;
        checkpoint("end", 1'b0);

        $display("summary checks=%0d failures=%0d points=%0d unknown=%0d", checks, failures, points, unknown);
        $finish(0);
    end

endmodule
