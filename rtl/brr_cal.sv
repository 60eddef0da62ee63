// Calibration controller for the offset of the bandgap load pair. Once bias_ok
// has been high for 40 cycles, a successive-approximation search sets dac[4:0]
// from the MSB, each round tracking VREF in load position A and then B for 9
// cycles each before one strobe of the comparator, and keeps the trial bit when
// decision is high. The final code is held for 8 cycles before ready is asserted,
// 158 cycles after bias_ok is synchronised, and a fall of bias_ok at any time
// returns every output to its idle value, so each rise of the rail recalibrates.
// Both track switches stay closed while idle and during the wait, so the hold
// caps follow VREF and the first sample draws no charge from it.

`timescale 1ns / 1ps

module brr_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       decision,
    output logic       ready,
    output logic       swap,
    output logic       track_a,
    output logic       track_b,
    output logic       strobe,
    output logic [4:0] dac
);

    localparam logic [4:0] DAC_MID = 5'd16;

    // VREF can still overshoot the band after the start-up hands over, so the
    // first round waits 40 cycles.
    localparam logic [5:0] SETTLE_LAST = 6'd39;

    // count on the edge where each output of a round changes
    // Each position tracks for 9 cycles. VREF dips by up to 18 mV at a swap and
    // recovers with a time constant near 2 us.
    localparam logic [5:0] TRACK_A_END = 6'd8;
    localparam logic [5:0] TRACK_B_START = 6'd9;
    localparam logic [5:0] TRACK_B_END = 6'd18;
    localparam logic [5:0] STROBE_START = 6'd19;
    localparam logic [5:0] STROBE_END = 6'd20;
    localparam logic [5:0] ROUND_LAST = 6'd21;
    localparam logic [5:0] FINAL_LAST = 6'd7;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        ROUND,
        FINAL,
        DONE
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic [4:0] probe;
    logic [4:0] kept;

    logic bias_meta, bias_sync;
    logic decision_meta, decision_sync;

    // bias_ok synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_meta <= 1'b0;
            bias_sync <= 1'b0;
        end else begin
            bias_meta <= bias_ok;
            bias_sync <= bias_meta;
        end
    end

    // decision synchroniser
    // The first stage samples on the falling edge, in the middle of the strobe
    // cycle, so that the second stage holds the new decision by the second rising
    // edge after the strobe. It still has half a period (500 ns) to settle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            decision_meta <= 1'b0;
        else
            decision_meta <= decision;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            decision_sync <= 1'b0;
        else
            decision_sync <= decision_meta;
    end

    assign kept = decision_sync ? dac : (dac & ~probe);

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            count   <= '0;
            probe   <= DAC_MID;
            ready   <= 1'b0;
            swap    <= 1'b0;
            track_a <= 1'b1;
            track_b <= 1'b1;
            strobe  <= 1'b0;
            dac     <= DAC_MID;
        end else if (!bias_sync) begin
            state   <= IDLE;
            count   <= '0;
            probe   <= DAC_MID;
            ready   <= 1'b0;
            swap    <= 1'b0;
            track_a <= 1'b1;
            track_b <= 1'b1;
            strobe  <= 1'b0;
            dac     <= DAC_MID;
        end else begin
            count <= count + 6'd1;

            case (state)
                IDLE: begin
                    state <= SETTLE;
                    count <= '0;
                end

                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        state   <= ROUND;
                        count   <= '0;
                        track_b <= 1'b0;
                    end
                end

                ROUND: begin
                    case (count)
                        TRACK_A_END: track_a <= 1'b0;
                        TRACK_B_START: begin
                            swap    <= 1'b1;
                            track_b <= 1'b1;
                        end
                        TRACK_B_END:  track_b <= 1'b0;
                        STROBE_START: strobe <= 1'b1;
                        STROBE_END:   strobe <= 1'b0;
                        ROUND_LAST: begin
                            count <= '0;
                            swap  <= 1'b0;
                            if (probe[0]) begin
                                state <= FINAL;
                                dac   <= kept;
                            end else begin
                                probe   <= probe >> 1;
                                dac     <= kept | (probe >> 1);
                                track_a <= 1'b1;
                            end
                        end
                        default: ;
                    endcase
                end

                FINAL: begin
                    if (count == FINAL_LAST) begin
                        state <= DONE;
                        ready <= 1'b1;
                    end
                end

                DONE: count <= count;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
