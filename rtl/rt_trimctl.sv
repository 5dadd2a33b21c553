module rt_trimctl #(
    parameter int SETTLE = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       busy,
    output logic       done,
    output logic       saturated
);

    typedef enum logic [1:0] {IDLE, SETTLING, SAMPLING} state_t;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] start_sync;
    logic       start_last;
    logic       start_edge;
    logic [1:0] cmp_sync;
    logic       cmp_low;

    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [3:0] timer;
    logic [1:0] samples;
    logic [1:0] lows;
    logic [1:0] lows_next;
    logic       keep;
    logic [5:0] kept;

    // reset asserts at once and releases on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // the start history resets low, so a start still high at release counts as an edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
            cmp_sync   <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
            cmp_sync   <= {cmp_sync[0], cmp};
        end
    end
    assign start_edge = start_sync[1] & ~start_last;
    assign cmp_low    = ~cmp_sync[1];

    // majority of three samples
    assign lows_next = lows + {1'b0, cmp_low};
    assign keep      = lows_next >= 2'd2;
    assign kept      = keep ? count : count & ~(6'd1 << bit_index);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            count     <= 6'd32;
            bit_index <= 3'd0;
            timer     <= 4'd0;
            samples   <= 2'd0;
            lows      <= 2'd0;
            busy      <= 1'b0;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        count     <= 6'd32;
                        bit_index <= 3'd5;
                        timer     <= 4'd0;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        saturated <= 1'b0;
                        state     <= SETTLING;
                    end
                end

                SETTLING: begin
                    if (timer == 4'(SETTLE - 1)) begin
                        timer   <= 4'd0;
                        samples <= 2'd0;
                        lows    <= 2'd0;
                        state   <= SAMPLING;
                    end else begin
                        timer <= timer + 4'd1;
                    end
                end

                SAMPLING: begin
                    if (samples == 2'd2) begin
                        if (bit_index == 3'd0) begin
                            count     <= kept;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            saturated <= kept == 6'd0 || kept == 6'd63;
                            state     <= IDLE;
                        end else begin
                            count     <= kept | (6'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            state     <= SETTLING;
                        end
                    end else begin
                        samples <= samples + 2'd1;
                        lows    <= lows_next;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // two's complement code from the offset-binary count
    assign code = {~count[5], count[4:0]};

endmodule
