`timescale 1ns / 1ps

module tb_reset;

    // part index bits: start level, cmp level, clock running from power-up
    localparam int PARTS = 8;
    localparam int WIDTH = 9;
    localparam int SEARCH_CYCLES = 68;
    localparam int RELEASE_CYCLES = 2;

    logic                     clk = 1'b0;
    logic                     clock_on = 1'b0;
    logic                     rst_n = 1'b1;
    logic                     pulse = 1'b0;
    wire  [WIDTH*PARTS-1:0]   outputs;

    always #500 clk = ~clk;

    for (genvar i = 0; i < PARTS; i++) begin : part
        wire part_clk = (i & 4) ? clk : clk & clock_on;
        wire part_start = (i & 1) ? 1'b1 : pulse;
        wire part_cmp = (i & 2) ? 1'b1 : 1'b0;

        rt_trimctl dut (
            .clk      (part_clk),
            .rst_n    (rst_n),
            .start    (part_start),
            .cmp      (part_cmp),
            .code     (outputs[WIDTH*i +: 6]),
            .busy     (outputs[WIDTH*i + 6]),
            .done     (outputs[WIDTH*i + 7]),
            .saturated(outputs[WIDTH*i + 8])
        );
    end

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
                check(value === {1'b0, 1'b0, 1'b0, 6'd0},
                      $sformatf("%s part%0d saturated, done, busy, code = %b", name, i, value));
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

    // start pulses from the fourth edge after release, once reset has let go
    task automatic pulse_start;
        repeat (1) @(negedge clk);
        pulse = 1'b1;
        repeat (3) @(negedge clk);
        pulse = 1'b0;
    endtask

    initial begin
        // every register starts unknown with the inputs defined
        #10;
        begin_case("x_start");
        for (int i = 0; i < PARTS; i++)
            check(unknown_bits(part_outputs(i)) == WIDTH,
                  $sformatf("part%0d starts with outputs %b, not all unknown", i, part_outputs(i)));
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

        // Mid-search, in the last bit's samples and after done. The parts with start high run one edge
        // ahead of the pulsed parts, so the second assertion meets the second sample on one group and the
        // third on the other.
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

        // parts with start held high search again after release and end saturated
        begin_case("restart");
        repeat (SEARCH_CYCLES + RELEASE_CYCLES + 10) @(posedge clk);
        for (int i = 0; i < PARTS; i += 2) begin
            check(part_outputs(i) === 9'd0,
                  $sformatf("part%0d with start low left reset with outputs %b", i, part_outputs(i)));
            check(part_outputs(i + 1) === ((i & 2) ? {3'b110, 6'b100000} : {3'b110, 6'b011111}),
                  $sformatf("part%0d with start high shows saturated, done, busy, code = %b", i + 1,
                            part_outputs(i + 1)));
        end
        end_case;
        checkpoint("end", 1'b0);

        $display("summary checks=%0d failures=%0d points=%0d unknown=%0d", checks, failures, points, unknown);
        $finish(0);
    end

endmodule
