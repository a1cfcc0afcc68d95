// Start-up offset search of the zero-crossing detector. On start the code is cleared
// and cal is raised, so the stage converts a shorted input; the first decision picks
// the bank (sign) at code 0 and the next four set the magnitude bits MSB first. Each
// trial also enables the half-step device of the other bank, so a decision compares
// at the midpoint between two codes and the search ends on the nearest code.

`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    input  logic       cmp,
    output logic       cal,
    output logic       done,
    output logic [3:0] off_a,
    output logic [3:0] off_b,
    output logic       half_a,
    output logic       half_b
);

    typedef enum logic [1:0] {IDLE, SIGN, TRIAL} state_t;

    state_t     state;
    logic       positive;
    logic [3:0] magnitude;
    logic [1:0] bit_index;
    logic [3:0] trial_bit;

    // trim_in is two's complement; -16 has no code and is taken as -15
    logic [3:0] load_magnitude;
    assign load_magnitude = trim_in[4] ? ((trim_in == 5'b10000) ? 4'd15 : 4'(-trim_in))
                                       : trim_in[3:0];

    assign trial_bit = 4'b0001 << bit_index;

    // cmp high means the held result is negative, so the code must move up
    logic [3:0] kept;
    assign kept = (cmp == positive) ? magnitude : (magnitude & ~trial_bit);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            positive  <= 1'b1;
            magnitude <= 4'd0;
            bit_index <= 2'd3;
            cal       <= 1'b0;
            done      <= 1'b0;
        end else if (start) begin
            state     <= SIGN;
            positive  <= 1'b1;
            magnitude <= 4'd0;
            bit_index <= 2'd3;
            cal       <= 1'b1;
            done      <= 1'b0;
        end else if (trim_load) begin
            state     <= IDLE;
            positive  <= !trim_in[4];
            magnitude <= load_magnitude;
            cal       <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                SIGN: begin
                    positive  <= cmp;
                    magnitude <= 4'b1000;
                    bit_index <= 2'd3;
                    state     <= TRIAL;
                end
                TRIAL: begin
                    if (bit_index == 2'd0) begin
                        magnitude <= kept;
                        state     <= IDLE;
                        cal       <= 1'b0;
                        done      <= 1'b1;
                    end else begin
                        magnitude <= kept | (trial_bit >> 1);
                        bit_index <= bit_index - 2'd1;
                    end
                end
                default: ;
            endcase
        end
    end

    // bank outputs
    assign off_b  = positive ? magnitude : 4'd0;
    assign off_a  = positive ? 4'd0 : magnitude;
    assign half_a = (state == TRIAL) && positive;
    assign half_b = (state == TRIAL) && !positive;

endmodule
