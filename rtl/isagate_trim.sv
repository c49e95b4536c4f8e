// =============================================================================
// isagate_trim.sv                       Trim search of the regulator output
// =============================================================================
`timescale 1ns / 1ps

module isagate_trim #(
    parameter int SETTLE     = 32,
    parameter int RESET_CODE = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ready,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cmp_en,
    output logic       busy,
    output logic       done
);

    typedef enum logic [2:0] {IDLE, HOLD, WALK, SETTLE_WAIT, FINISH} state_t;

    state_t     state;
    logic [4:0] result;
    logic [4:0] target;
    logic [2:0] bit_index;
    logic [5:0] count;
    logic       start_seen;
    logic [1:0] ready_sync;

    // Start on a rising edge only, so a held start does not restart the search
    logic start_edge;
    assign start_edge = start & ~start_seen;

    // READY comes from the analog macro with no relation to clk.
    logic ready_now;
    assign ready_now = ready_sync[1];

    logic searching;
    assign searching = (state == WALK) || (state == SETTLE_WAIT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            trim       <= 5'(RESET_CODE);
            result     <= '0;
            target     <= '0;
            bit_index  <= 3'd4;
            count      <= '0;
            cmp_en     <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            start_seen <= 1'b0;
            ready_sync <= '0;
        end else begin
            start_seen <= start;
            ready_sync <= {ready_sync[0], ready};

            // A brown-out restarts the soft-start ramp, so every decision
            // taken so far is void. The search waits for ready again and then
            // begins anew from the top bit, with the code held meanwhile.
            if (searching && !ready_now) begin
                cmp_en <= 1'b0;
                state  <= HOLD;
            end else begin
                case (state)
                    IDLE: begin
                        if (start_edge) begin
                            busy  <= 1'b1;
                            done  <= 1'b0;
                            state <= HOLD;
                        end
                    end

                    // a start waits here until the soft-start ramp has ended
                    HOLD: begin
                        if (ready_now) begin
                            result    <= '0;
                            bit_index <= 3'd4;
                            target    <= 5'b10000;
                            cmp_en    <= 1'b1;
                            state     <= WALK;
                        end
                    end

                    // one code step a clock keeps the error amplifier linear
                    WALK: begin
                        if (trim < target) begin
                            trim <= trim + 5'd1;
                        end else if (trim > target) begin
                            trim <= trim - 5'd1;
                        end else begin
                            count <= '0;
                            if (bit_index == 3'd7) begin
                                state <= FINISH;
                            end else begin
                                state <= SETTLE_WAIT;
                            end
                        end
                    end

                    SETTLE_WAIT: begin
                        if (count != 6'(SETTLE - 1)) begin
                            count <= count + 6'd1;
                        end else begin
                            // keep the trial bit while the output is still low
                            if (!cmp) begin
                                result[bit_index] <= 1'b1;
                            end

                            if (bit_index == 3'd0) begin
                                target    <= cmp ? result : (result | 5'd1);
                                bit_index <= 3'd7;
                            end else begin
                                target    <= (cmp ? result : (result | (5'd1 << bit_index)))
                                             | (5'd1 << (bit_index - 3'd1));
                                bit_index <= bit_index - 3'd1;
                            end
                            state <= WALK;
                        end
                    end

                    FINISH: begin
                        cmp_en <= 1'b0;
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
