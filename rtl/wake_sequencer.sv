// The wake sequencer takes the Piewake channel from power-down to audio.
// It passes enable through two flip-flops, then raises bias_en and settle on the same edge and
// holds settle for settle_count cycles, clamped to 64 to 176. That edge also takes gain_high
// as the range and the clamped count, so a change of either while awake waits for the next
// wake. average rises 16 cycles into the fast-settle phase and falls one cycle after settle,
// so that Cin's plate is on its averaging element for the rest of the phase and is joined to
// the buffer again only after the switch across Cf has opened. settle then falls and ready
// rises, and a low enable or a reset returns every output to idle (settle_n high, 20 dB range).

`timescale 1us/1ns

module wake_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       gain_high,
    input  logic [7:0] settle_count,
    output logic       bias_en,
    output logic       settle,
    output logic       settle_n,
    output logic       range,
    output logic       range_n,
    output logic       ready,
    output logic       average
);

    localparam logic [7:0] COUNT_MIN = 8'd64;
    localparam logic [7:0] COUNT_MAX = 8'd176;
    localparam logic [7:0] AVERAGE_START = 8'd16;

    logic       enable_meta;
    logic       enable_sync;
    logic [7:0] clamped_count;
    logic [7:0] settle_length;
    logic [7:0] cycle;

    // enable synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    // count clamp
    always_comb begin
        if (settle_count < COUNT_MIN)
            clamped_count = COUNT_MIN;
        else if (settle_count > COUNT_MAX)
            clamped_count = COUNT_MAX;
        else
            clamped_count = settle_count;
    end

    // Phase registers. The outputs are the state, and settle_n and range_n have their own
    // flip-flops so that both phases of each switch change on the same edge.
    //
    // gain_high and settle_count are taken without a synchroniser of their own. They are
    // static while enabled and may change at the latest in the clock cycle in which enable
    // rises, so by the wake edge they have been steady for at least a cycle. A second
    // synchroniser would race the one on enable and could hand this wake the previous range.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en       <= 1'b0;
            settle        <= 1'b0;
            settle_n      <= 1'b1;
            range         <= 1'b0;
            range_n       <= 1'b1;
            ready         <= 1'b0;
            average       <= 1'b0;
            cycle         <= 8'd0;
            settle_length <= COUNT_MIN;
        end else if (!enable_sync) begin
            bias_en  <= 1'b0;
            settle   <= 1'b0;
            settle_n <= 1'b1;
            range    <= 1'b0;
            range_n  <= 1'b1;
            ready    <= 1'b0;
            average  <= 1'b0;
            cycle    <= 8'd0;
        end else if (!bias_en) begin
            bias_en       <= 1'b1;
            settle        <= 1'b1;
            settle_n      <= 1'b0;
            range         <= gain_high;
            range_n       <= !gain_high;
            cycle         <= 8'd1;
            settle_length <= clamped_count;
        end else if (settle) begin
            if (cycle == settle_length) begin
                settle   <= 1'b0;
                settle_n <= 1'b1;
                ready    <= 1'b1;
            end else begin
                cycle <= cycle + 8'd1;
            end
            if (cycle == AVERAGE_START)
                average <= 1'b1;
        end else if (average) begin
            average <= 1'b0;
        end
    end

endmodule
