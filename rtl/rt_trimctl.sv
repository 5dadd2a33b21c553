module rt_trimctl #(
    parameter int SETTLE = 8,
    parameter int WAKE = 10,
    parameter int WAIT = 64,
    parameter int WINDOW = 3,
    parameter int GROWTH = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       check,
    input  logic       ready,
    input  logic [5:0] fuse,
    input  logic       fuse_parity,
    input  logic [3:0] advance,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       centre,
    output logic       busy,
    output logic       done,
    output logic       saturated,
    output logic       check_fail,
    output logic       fuse_error
);

    typedef enum logic [1:0] {IDLE, WAKING, SETTLING, SAMPLING} state_t;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] start_sync;
    logic       start_last;
    logic       start_edge;
    logic [1:0] check_sync;
    logic       check_last;
    logic       check_edge;
    logic [1:0] ready_sync;
    logic [3:0] wake;
    logic       awake;
    logic [1:0] cmp_sync;
    logic       cmp_low;

    state_t     state;
    logic       checking;
    logic       upper;
    logic       disagree;
    logic       from_count;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [3:0] timer;
    logic [5:0] waited;
    logic [1:0] samples;
    logic [1:0] lows;
    logic [1:0] lows_next;
    logic       keep;
    logic [5:0] kept;
    logic       wrong;

    logic [5:0] fuse_count;
    logic [5:0] magnitude;
    logic [7:0] spread;
    logic [6:0] window;
    logic [6:0] lower_count;
    logic [6:0] upper_count;
    logic       lower_valid;
    logic       upper_valid;

    logic [3:0] advance_held;
    logic [5:0] base_count;
    logic [6:0] advanced;
    logic [5:0] shown;

    // reset asserts at once and releases on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // the start and check histories reset low, so a level still high at release counts as an edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
            check_sync <= 2'b00;
            check_last <= 1'b0;
            ready_sync <= 2'b00;
            cmp_sync   <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
            check_sync <= {check_sync[0], check};
            check_last <= check_sync[1];
            ready_sync <= {ready_sync[0], ready};
            cmp_sync   <= {cmp_sync[0], cmp};
        end
    end
    assign start_edge = start_sync[1] & ~start_last;
    assign check_edge = check_sync[1] & ~check_last;
    assign cmp_low    = ~cmp_sync[1];

    // advance is timed against clk, so a new k reaches all six pins from one edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) advance_held <= 4'd0;
        else advance_held <= advance;
    end

    // wake time, counted while ready stays high
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) wake <= 4'd0;
        else if (!ready_sync[1]) wake <= 4'd0;
        else if (wake != 4'(WAKE)) wake <= wake + 4'd1;
    end
    assign awake = ready_sync[1] && wake == 4'(WAKE);

    // The check window grows by GROWTH / 8 counts a code, because the drift grows with |c| as the PTAT step
    // moves against the fixed mismatch it cancels.
    assign fuse_count  = {~fuse[5], fuse[4:0]};
    assign magnitude   = fuse_count[5] ? {1'b0, fuse_count[4:0]} : 6'd32 - fuse_count;
    assign spread      = 8'(GROWTH) * {2'b00, magnitude};
    assign window      = 7'(WINDOW) + {2'b00, spread[7:3]};
    assign lower_count = {1'b0, fuse_count} - window;
    assign upper_count = {1'b0, fuse_count} + window + 7'd1;
    assign lower_valid = !lower_count[6];
    assign upper_valid = !upper_count[6];

    // majority of three samples
    assign lows_next = lows + {1'b0, cmp_low};
    assign keep      = lows_next >= 2'd2;
    assign kept      = keep ? count : count & ~(6'd1 << bit_index);

    // the lower check count must read low and the upper one high
    assign wrong = upper ? keep : !keep;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            checking   <= 1'b0;
            upper      <= 1'b0;
            disagree   <= 1'b0;
            from_count <= 1'b0;
            count      <= 6'd32;
            bit_index  <= 3'd0;
            timer      <= 4'd0;
            waited     <= 6'd0;
            samples    <= 2'd0;
            lows       <= 2'd0;
            busy       <= 1'b0;
            centre     <= 1'b0;
            done       <= 1'b0;
            saturated  <= 1'b0;
            check_fail <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge || check_edge) begin
                        checking   <= !start_edge;
                        from_count <= awake;
                        centre     <= awake;
                        bit_index  <= 3'd5;
                        timer      <= 4'd0;
                        waited     <= 6'd0;
                        disagree   <= 1'b0;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        saturated  <= 1'b0;
                        check_fail <= 1'b0;
                        if (awake) state <= SETTLING;
                        else state <= WAKING;
                        if (start_edge) begin
                            count <= 6'd32;
                            upper <= 1'b0;
                        end else begin
                            count <= lower_valid ? lower_count[5:0] : upper_count[5:0];
                            upper <= !lower_valid;
                        end
                    end
                end

                // The fuses stay on the pins with centre low until the wake time has passed. A run that
                // waits WAIT cycles ends flagged in the same way as one that loses ready.
                WAKING: begin
                    if (awake) begin
                        from_count <= 1'b1;
                        centre     <= 1'b1;
                        state      <= SETTLING;
                    end else if (waited == 6'(WAIT - 1)) begin
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                        if (checking) begin
                            check_fail <= 1'b1;
                        end else begin
                            from_count <= 1'b1;
                            count      <= 6'd0;
                            saturated  <= 1'b1;
                        end
                    end else begin
                        waited <= waited + 6'd1;
                    end
                end

                SETTLING, SAMPLING: begin
                    // Ready lost mid-run ends it flagged: a search at N = 0 with saturated, as a part
                    // beyond the range, and a check as failed with the fuses back on the pins.
                    if (!awake) begin
                        busy   <= 1'b0;
                        centre <= 1'b0;
                        done   <= 1'b1;
                        state  <= IDLE;
                        if (checking) begin
                            check_fail <= 1'b1;
                            from_count <= 1'b0;
                        end else begin
                            count     <= 6'd0;
                            saturated <= 1'b1;
                        end
                    end else if (state == SETTLING) begin
                        if (timer == 4'(SETTLE - 1)) begin
                            timer   <= 4'd0;
                            samples <= 2'd0;
                            lows    <= 2'd0;
                            state   <= SAMPLING;
                        end else begin
                            timer <= timer + 4'd1;
                        end
                    end else if (samples != 2'd2) begin
                        samples <= samples + 2'd1;
                        lows    <= lows_next;
                    end else if (checking) begin
                        if (!upper && upper_valid) begin
                            count    <= upper_count[5:0];
                            upper    <= 1'b1;
                            disagree <= wrong;
                            state    <= SETTLING;
                        end else begin
                            from_count <= 1'b0;
                            busy       <= 1'b0;
                            centre     <= 1'b0;
                            done       <= 1'b1;
                            check_fail <= disagree || wrong;
                            state      <= IDLE;
                        end
                    end else if (bit_index == 3'd0) begin
                        count     <= kept;
                        busy      <= 1'b0;
                        centre    <= 1'b0;
                        done      <= 1'b1;
                        saturated <= kept == 6'd0 || kept == 6'd63;
                        state     <= IDLE;
                    end else begin
                        count     <= kept | (6'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                        state     <= SETTLING;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // The pins carry k above the fuses' count, which reaches them through gates alone, or above a search's
    // result until a reset or a check. A run leaves k out, so the search and the check decide at the
    // counts they set. A sum past 63 stops at 63 with no flag.
    assign base_count = from_count ? count : fuse_count;
    assign advanced   = {1'b0, base_count} + {3'b000, busy ? 4'd0 : advance_held};
    assign shown      = advanced[6] ? 6'd63 : advanced[5:0];
    assign code       = {~shown[5], shown[4:0]};

    // the parity is odd, so a part with every fuse intact shows fuse_error
    assign fuse_error = ~^{fuse_parity, fuse};

endmodule
