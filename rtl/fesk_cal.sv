// Start-up offset calibration of the Fesk trim code by two successive-approximation searches.

module fesk_cal #(
    parameter int N_WAIT   = 32,  // bias settling after power-down release
    parameter int N_SETTLE = 2    // cycles with the final code before ready
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       park,
    output logic       swap,
    output logic       cmp_en,
    output logic       s2_reset,
    output logic       ready,
    output logic       sat
);

    typedef enum logic [1:0] {
        WAIT,
        SEARCH,
        SETTLE,
        DONE
    } state_t;

    localparam logic [5:0] MID = 6'd32;

    state_t     state;
    logic [5:0] count;
    logic [1:0] phase;      // 0: trim update and S2 reset, 1: S2 open, 2: compare
    logic [2:0] bit_index;
    logic [5:0] code;       // bits kept so far
    logic [5:0] code_a;

    // DECISION
    // The comparator sees outp - outn, or its negative when swapped. A higher code lowers outp - outn,
    // so the trial bit is kept while outp is still above outn.
    logic       keep;
    logic [5:0] result;

    assign keep    = swap ? !cmp : cmp;
    assign result  = keep ? trim : code;

    // The comparator's latch settles up to about 1.5 ns after clk falls, so the average and the
    // rail test are formed for both outcomes ahead of it, and the decision only selects one.
    logic [6:0] sum_kept, sum_dropped;
    logic [5:0] average;
    logic       at_rail;

    assign sum_kept    = {1'b0, code_a} + {1'b0, trim} + 7'd1;
    assign sum_dropped = {1'b0, code_a} + {1'b0, code} + 7'd1;
    assign average     = keep ? sum_kept[6:1] : sum_dropped[6:1];
    assign at_rail     = keep ? (trim == 6'd0) || (trim == 6'd63) : (code == 6'd0) || (code == 6'd63);

    // SEQUENCE
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            state     <= WAIT;
            count     <= '0;
            phase     <= '0;
            bit_index <= 3'd5;
            code      <= '0;
            code_a    <= '0;
            trim      <= MID;
            park      <= 1'b0;
            swap      <= 1'b0;
            cmp_en    <= 1'b0;
            s2_reset  <= 1'b0;
            ready     <= 1'b0;
            sat       <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    count <= count + 6'd1;
                    if (count == 6'(N_WAIT - 1)) begin
                        state     <= SEARCH;
                        park      <= 1'b1;
                        s2_reset  <= 1'b1;
                        trim      <= MID;
                        code      <= '0;
                        bit_index <= 3'd5;
                        phase     <= 2'd0;
                    end
                end

                SEARCH: begin
                    case (phase)
                        2'd0: begin
                            s2_reset <= 1'b0;
                            phase    <= 2'd1;
                        end
                        2'd1: begin
                            cmp_en <= 1'b1;
                            phase  <= 2'd2;
                        end
                        default: begin
                            cmp_en <= 1'b0;
                            phase  <= 2'd0;
                            if (bit_index != 3'd0) begin
                                code      <= result;
                                trim      <= result | (6'd1 << (bit_index - 3'd1));
                                bit_index <= bit_index - 3'd1;
                                s2_reset  <= 1'b1;
                            end else if (!swap) begin
                                code_a    <= result;
                                sat       <= at_rail;
                                swap      <= 1'b1;
                                code      <= '0;
                                trim      <= MID;
                                bit_index <= 3'd5;
                                s2_reset  <= 1'b1;
                            end else begin
                                trim  <= average;
                                sat   <= sat | at_rail;
                                park  <= 1'b0;
                                swap  <= 1'b0;
                                count <= '0;
                                state <= SETTLE;
                            end
                        end
                    endcase
                end

                SETTLE: begin
                    count <= count + 6'd1;
                    if (count == 6'(N_SETTLE - 1)) begin
                        ready <= 1'b1;
                        state <= DONE;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
