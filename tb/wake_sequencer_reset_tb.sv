// Reset test of the wake sequencer: no output may be x or z once reset is asserted

`timescale 1ns/1ps

module wake_sequencer_reset_tb;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       gain_high = 1'b0;
    logic [7:0] settle_count = 8'd100;

    logic bias_en, settle, settle_n, range, range_n, ready, average;

    wake_sequencer dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .gain_high(gain_high),
        .settle_count(settle_count), .bias_en(bias_en), .settle(settle), .settle_n(settle_n),
        .range(range), .range_n(range_n), .ready(ready), .average(average)
    );

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // Unknown output count
    // Every output bit is sampled after each clock edge once reset has been seen.
    integer unknown_outputs = 0;
    integer samples = 0;
    logic   armed = 1'b0;

    task automatic check(input string where);
        logic [6:0] outputs;
        outputs = {bias_en, settle, settle_n, range, range_n, ready, average};
        samples = samples + 1;
        for (int i = 0; i < 7; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= 8)
                    $display("  unknown output at %0t (%s): %b", $time, where, outputs);
            end
        end
    endtask

    always @(clk) begin
        #1;
        if (armed)
            check("clock");
    end

    initial $timeformat(-9, 0, " ns", 0);

    initial begin
        #(PERIOD * 5_000);
        $display("watchdog: the reset test did not finish");
        $finish;
    end

    initial begin
        // Reset with the clock stopped, so the outputs must clear asynchronously
        #(PERIOD * 3.3);
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        check("reset without clock");

        // Clock running in reset, then released
        #(PERIOD * 1.2);
        clock_running = 1'b1;
        #(PERIOD * 4.6);
        rst_n = 1'b1;
        #(PERIOD * 3);

        // A full wake and power-down after reset
        enable = 1'b1;
        #(PERIOD * 120);
        enable = 1'b0;
        #(PERIOD * 10);

        // Reset again in the settle phase, 26 dB range
        settle_count = 8'd255;
        gain_high = 1'b1;
        enable = 1'b1;
        #(PERIOD * 40.4);
        rst_n = 1'b0;
        #1;
        check("reset in settle");
        #(PERIOD * 2);
        rst_n = 1'b1;
        #(PERIOD * 200);
        enable = 1'b0;
        #(PERIOD * 10);

        // Reset in audio, 26 dB range
        enable = 1'b1;
        #(PERIOD * 190.6);
        rst_n = 1'b0;
        #1;
        check("reset in audio");
        #(PERIOD * 2);
        rst_n = 1'b1;
        #(PERIOD * 10);
        enable = 1'b0;
        #(PERIOD * 10);

        $display("samples checked: %0d", samples);
        $display("TOTAL unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
