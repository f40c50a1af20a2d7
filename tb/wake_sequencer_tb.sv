// Self-checking testbench of the wake sequencer against a cycle model

`timescale 1ns/1ps

module wake_sequencer_tb;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       gain_high = 1'b0;
    logic [7:0] settle_count = 8'd100;

    logic bias_en, settle, settle_n, range, range_n, ready, average;

    wake_sequencer dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .gain_high(gain_high),
        .settle_count(settle_count), .bias_en(bias_en), .settle(settle), .settle_n(settle_n),
        .range(range), .range_n(range_n), .ready(ready), .average(average)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic integer clamped(input integer count);
        if (count < 64)
            return 64;
        if (count > 176)
            return 176;
        return count;
    endfunction

    // Reference model
    // cycles counts the edges since the twice-sampled enable was first seen high.
    // bias_en follows from cycle 1, settle covers cycles 1 to the clamped count,
    // and ready follows from the cycle after that. average covers cycle 17 to the
    // cycle after the last of settle. The edge that starts cycle 1
    // takes gain_high and the count for the whole wake, and the range is 20 dB
    // whenever bias_en is low.
    logic   model_meta, model_sync, model_range;
    integer model_cycles, model_length;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_meta   <= 1'b0;
            model_sync   <= 1'b0;
            model_cycles <= 0;
            model_range  <= 1'b0;
            model_length <= 64;
        end else begin
            model_meta   <= enable;
            model_sync   <= model_meta;
            model_cycles <= model_sync ? model_cycles + 1 : 0;
            if (!model_sync)
                model_range <= 1'b0;
            else if (model_cycles == 0) begin
                model_range  <= gain_high;
                model_length <= clamped(settle_count);
            end
        end
    end

    wire model_bias_en  = model_cycles >= 1;
    wire model_settle   = model_cycles >= 1 && model_cycles <= model_length;
    wire model_settle_n = !model_settle;
    wire model_ready    = model_cycles > model_length;
    wire model_range_n  = !model_range;
    wire model_average  = model_cycles >= 17 && model_cycles <= model_length + 1;

    // Comparison
    // Outputs are compared in the middle of every clock period and just after
    // each reset assertion, so both clocked and asynchronous behaviour count.
    integer failures = 0;
    integer case_failures = 0;
    integer samples = 0;
    string  case_name = "start";

    task automatic compare(input string where);
        samples = samples + 1;
        if ({bias_en, settle, settle_n, range, range_n, ready, average} !==
            {model_bias_en, model_settle, model_settle_n, model_range, model_range_n,
             model_ready, model_average}) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            if (case_failures <= 3)
                $display("  mismatch in %s at %0t (%s): dut %b%b%b%b%b%b%b model %b%b%b%b%b%b%b",
                         case_name, $time, where, bias_en, settle, settle_n, range, range_n,
                         ready, average, model_bias_en, model_settle, model_settle_n,
                         model_range, model_range_n, model_ready, model_average);
        end
    endtask

    always @(negedge clk)
        if (case_name != "start")
            compare("mid-cycle");

    always @(negedge rst_n) begin
        #1;
        if (case_name != "start")
            compare("after reset");
    end

    // Timeline checks
    // These hold the model itself to the port table: settle is high for exactly
    // the clamped count, bias_en rises on the third clock edge after enable, each
    // wake runs in the range that the case sets, and the range moves only on an
    // edge that raises settle or drops bias_en, never with ready high after it.
    // average falls exactly one edge after settle in a complete wake, so the plate
    // switch never closes while the switch across Cf is still closed.
    integer settle_cycles = 0;
    integer average_cycles = 0;
    integer enable_edges = -1;
    integer bias_latency = -1;
    integer timeline_errors = 0;
    string  wake_ranges = "";

    always @(posedge clk) begin
        logic was_bias_en, was_settle, was_range, was_range_n;
        was_bias_en = bias_en;
        was_settle = settle;
        was_range = range;
        was_range_n = range_n;
        #1;
        if (settle)
            settle_cycles = settle_cycles + 1;
        if (average)
            average_cycles = average_cycles + 1;
        if (!average && was_settle && !settle && bias_en && ready) begin
            timeline_errors = timeline_errors + 1;
            if (timeline_errors <= 3)
                $display("  %s: average fell with settle at %0t", case_name, $time);
        end
        if (settle && !was_settle)
            wake_ranges = {wake_ranges, range ? "1" : "0"};
        if ({range, range_n} !== {was_range, was_range_n} && (ready !== 1'b0
                || !((settle && !was_settle) || (!bias_en && was_bias_en)))) begin
            timeline_errors = timeline_errors + 1;
            if (timeline_errors <= 3)
                $display("  %s: range moved at %0t with bias_en %b settle %b ready %b",
                         case_name, $time, bias_en, settle, ready);
        end
        if (range_n !== !range) begin
            timeline_errors = timeline_errors + 1;
            if (timeline_errors <= 3)
                $display("  %s: range %b and range_n %b at %0t", case_name, range, range_n,
                         $time);
        end
    end

    always @(posedge clk) begin
        if (enable_edges >= 0 && bias_latency < 0) begin
            enable_edges = enable_edges + 1;
            #1;
            if (bias_en)
                bias_latency = enable_edges;
        end
    end

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        settle_cycles = 0;
        average_cycles = 0;
        enable_edges = -1;
        bias_latency = -1;
        timeline_errors = 0;
        wake_ranges = "";
    endtask

    // expected_ranges lists the range of every wake in the case, 1 for 26 dB.
    task automatic end_case(input integer expected_settle, input string expected_ranges,
                            input integer expected_average = -1);
        if (expected_average >= 0 && average_cycles != expected_average) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  %s: average held %0d cycles, expected %0d", case_name,
                     average_cycles, expected_average);
        end
        if (timeline_errors > 0) begin
            failures = failures + timeline_errors;
            case_failures = case_failures + timeline_errors;
        end
        if (wake_ranges != expected_ranges) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  %s: wakes ran in ranges \"%s\", expected \"%s\"", case_name,
                     wake_ranges, expected_ranges);
        end
        if (expected_settle >= 0 && settle_cycles != expected_settle) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  %s: settle held %0d cycles, expected %0d", case_name,
                     settle_cycles, expected_settle);
        end
        if (expected_settle > 0 && bias_latency != 3) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  %s: bias_en rose %0d edges after enable, expected 3", case_name,
                     bias_latency);
        end
        $display("case %-30s %s (%0d mismatches)", case_name,
                 case_failures == 0 ? "pass" : "FAIL", case_failures);
    endtask

    // Stimulus helpers
    // Every change is placed a given time after a rising edge, never on it.
    task automatic at_phase(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic raise_enable(input real offset);
        at_phase(offset);
        enable = 1'b1;
        enable_edges = 0;
    endtask

    task automatic idle_reset();
        at_phase(300.0);
        enable = 1'b0;
        rst_n = 1'b0;
        at_phase(300.0);
        rst_n = 1'b1;
        cycles(3);
    endtask

    // One complete wake at a given count and range, enabled at a given phase
    task automatic full_wake(input string name, input integer count, input real offset,
                             input logic high = 1'b0);
        begin_case(name);
        settle_count = count[7:0];
        gain_high = high;
        idle_reset();
        raise_enable(offset);
        cycles(clamped(count) + 12);
        at_phase(offset);
        enable = 1'b0;
        cycles(8);
        end_case(clamped(count), high ? "1" : "0", clamped(count) - 15);
    endtask

    // Enable withdrawn during the settle phase, then a complete wake
    task automatic early_fall(input string name, input integer settle_cycle);
        begin_case(name);
        settle_count = 8'd100;
        gain_high = 1'b0;
        idle_reset();
        raise_enable(250.0);
        cycles(3 + settle_cycle - 1);
        #(400.0);
        enable = 1'b0;
        cycles(8);
        if (settle_cycles != settle_cycle + 2) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  %s: settle held %0d cycles after the fall, expected %0d",
                     name, settle_cycles, settle_cycle + 2);
        end
        settle_cycles = 0;
        raise_enable(700.0);
        cycles(100 + 12);
        at_phase(700.0);
        enable = 1'b0;
        cycles(8);
        end_case(100, "00");
    endtask

    // Reset asserted part way through a phase, with enable kept high
    task automatic reset_in_phase(input string name, input integer cycles_after_enable,
                                  input logic high, input string ranges);
        begin_case(name);
        settle_count = 8'd70;
        gain_high = high;
        idle_reset();
        if (cycles_after_enable < 0) begin
            cycles(5);
            at_phase(450.0);
            rst_n = 1'b0;
            cycles(2);
            at_phase(650.0);
            rst_n = 1'b1;
            raise_enable(350.0);
        end else begin
            raise_enable(350.0);
            cycles(cycles_after_enable);
            at_phase(450.0);
            rst_n = 1'b0;
            cycles(2);
            at_phase(650.0);
            rst_n = 1'b1;
            settle_cycles = 0;
            enable_edges = 0;
            bias_latency = -1;
        end
        cycles(70 + 12);
        at_phase(150.0);
        enable = 1'b0;
        cycles(8);
        end_case(70, ranges);
    endtask

    // Range moved while awake, cycles after enable, then a second wake in the new range
    task automatic change_awake(input string name, input logic from, input logic to,
                                input integer change_cycle);
        begin_case(name);
        settle_count = 8'd100;
        gain_high = from;
        idle_reset();
        raise_enable(300.0);
        cycles(change_cycle);
        at_phase(600.0);
        gain_high = to;
        cycles(135 - change_cycle);
        at_phase(300.0);
        enable = 1'b0;
        cycles(8);
        raise_enable(300.0);
        cycles(100 + 12);
        at_phase(300.0);
        enable = 1'b0;
        cycles(8);
        end_case(200, {from ? "1" : "0", to ? "1" : "0"});
    endtask

    // Range moved with the fall of enable and again while asleep, then a second wake
    task automatic change_asleep(input string name, input logic from, input logic to);
        begin_case(name);
        settle_count = 8'd64;
        gain_high = from;
        idle_reset();
        raise_enable(300.0);
        cycles(64 + 12);
        at_phase(300.0);
        enable = 1'b0;
        gain_high = to;
        cycles(2);
        at_phase(100.0);
        gain_high = from;
        cycles(3);
        at_phase(999.0);
        gain_high = to;
        at_phase(450.0);
        gain_high = from;
        at_phase(800.0);
        gain_high = to;
        cycles(4);
        raise_enable(300.0);
        cycles(64 + 12);
        at_phase(300.0);
        enable = 1'b0;
        cycles(8);
        end_case(128, {from ? "1" : "0", to ? "1" : "0"});
    endtask

    // Range moved in the same clock cycle as the rise of enable, gain_delay after it
    // (before it when negative). The wake must run in the new range.
    task automatic same_cycle(input string name, input logic from, input logic to,
                              input real enable_offset, input real gain_delay);
        begin_case(name);
        settle_count = 8'd64;
        gain_high = from;
        idle_reset();
        cycles(2);
        at_phase(enable_offset);
        if (gain_delay < 0.0) begin
            gain_high = to;
            #(-gain_delay);
            enable = 1'b1;
            enable_edges = 0;
        end else begin
            enable = 1'b1;
            enable_edges = 0;
            #(gain_delay);
            gain_high = to;
        end
        cycles(64 + 12);
        at_phase(300.0);
        enable = 1'b0;
        cycles(8);
        end_case(64, to ? "1" : "0");
    endtask

    // enable high for less than a cycle in the 26 dB range, then a full wake in 20 dB.
    // A pulse that a clock edge catches gives one cycle of settle and never ready.
    task automatic glitch_high(input string name, input real rise_offset, input real width,
                               input logic caught);
        begin_case(name);
        settle_count = 8'd100;
        gain_high = 1'b1;
        idle_reset();
        at_phase(rise_offset);
        enable = 1'b1;
        enable_edges = 0;
        #(width);
        enable = 1'b0;
        cycles(8);
        gain_high = 1'b0;
        raise_enable(300.0);
        cycles(100 + 12);
        at_phase(300.0);
        enable = 1'b0;
        cycles(8);
        end_case(caught ? 101 : 100, caught ? "10" : "0");
    endtask

    // enable low for less than a cycle in audio. A dip that a clock edge catches
    // powers down for one cycle and starts a complete wake in the same range.
    task automatic glitch_low(input string name, input real fall_offset, input real width,
                              input logic caught);
        begin_case(name);
        settle_count = 8'd64;
        gain_high = 1'b1;
        idle_reset();
        raise_enable(300.0);
        cycles(64 + 10);
        at_phase(fall_offset);
        enable = 1'b0;
        #(width);
        enable = 1'b1;
        cycles(64 + 12);
        at_phase(300.0);
        enable = 1'b0;
        cycles(8);
        end_case(caught ? 128 : 64, caught ? "11" : "1");
    endtask

    // settle_count moved during settle, which must wait for the next wake
    task automatic count_change(input string name);
        begin_case(name);
        settle_count = 8'd100;
        gain_high = 1'b0;
        idle_reset();
        raise_enable(300.0);
        cycles(40);
        at_phase(500.0);
        settle_count = 8'd64;
        cycles(100);
        at_phase(300.0);
        enable = 1'b0;
        cycles(8);
        end_case(100, "0");
    endtask

    initial $timeformat(-9, 0, " ns", 0);

    initial begin
        #(PERIOD * 50_000);
        $display("watchdog: the testbench did not finish");
        $finish;
    end

    initial begin
        at_phase(200.0);
        rst_n = 1'b1;
        cycles(2);

        // settle_count range, including both clamps
        full_wake("count_0", 0, 300.0);
        full_wake("count_1", 1, 300.0);
        full_wake("count_63", 63, 300.0);
        full_wake("count_64", 64, 300.0);
        full_wake("count_100", 100, 300.0);
        full_wake("count_176", 176, 300.0);
        full_wake("count_177", 177, 300.0);
        full_wake("count_255", 255, 300.0);

        // enable withdrawn during settle
        early_fall("fall_settle_cycle_1", 1);
        early_fall("fall_settle_cycle_50", 50);

        // enable at several phases of the clock
        full_wake("enable_phase_1ns", 64, 1.0);
        full_wake("enable_phase_137ns", 64, 137.0);
        full_wake("enable_phase_500ns", 64, 500.0);
        full_wake("enable_phase_863ns", 64, 863.0);
        full_wake("enable_phase_999ns", 64, 999.0);

        // reset in each phase
        reset_in_phase("reset_idle", -1, 1'b0, "0");
        reset_in_phase("reset_synchroniser", 1, 1'b0, "0");
        reset_in_phase("reset_settle", 30, 1'b0, "00");
        reset_in_phase("reset_audio", 90, 1'b0, "00");

        // both ranges
        full_wake("range_high_count_0", 0, 300.0, 1'b1);
        full_wake("range_high_count_100", 100, 300.0, 1'b1);
        full_wake("range_high_count_255", 255, 300.0, 1'b1);
        full_wake("range_high_phase_999ns", 64, 999.0, 1'b1);

        // range moved while awake, in settle and in audio
        change_awake("range_up_in_settle", 1'b0, 1'b1, 30);
        change_awake("range_down_in_settle", 1'b1, 1'b0, 30);
        change_awake("range_up_in_audio", 1'b0, 1'b1, 110);
        change_awake("range_down_in_audio", 1'b1, 1'b0, 110);

        // range moved while asleep
        change_asleep("range_up_asleep", 1'b0, 1'b1);
        change_asleep("range_down_asleep", 1'b1, 1'b0);

        // range moved in the same cycle as enable
        same_cycle("range_with_enable", 1'b0, 1'b1, 500.0, 0.0);
        same_cycle("range_before_enable", 1'b1, 1'b0, 500.0, -200.0);
        same_cycle("range_after_enable", 1'b0, 1'b1, 100.0, 850.0);
        same_cycle("range_up_across_edge", 1'b0, 1'b1, 999.0, 2.0);
        same_cycle("range_down_across_edge", 1'b1, 1'b0, 999.0, 2.0);

        // reset in each phase, 26 dB range
        reset_in_phase("reset_idle_range_high", -1, 1'b1, "1");
        reset_in_phase("reset_synchroniser_range_high", 1, 1'b1, "1");
        reset_in_phase("reset_settle_range_high", 30, 1'b1, "11");
        reset_in_phase("reset_audio_range_high", 90, 1'b1, "11");

        // enable glitches
        glitch_high("glitch_high_between_edges", 200.0, 600.0, 1'b0);
        glitch_high("glitch_high_over_edge", 700.0, 600.0, 1'b1);
        glitch_high("glitch_high_10ns_over_edge", 995.0, 10.0, 1'b1);
        glitch_low("glitch_low_between_edges", 200.0, 600.0, 1'b0);
        glitch_low("glitch_low_over_edge", 700.0, 600.0, 1'b1);

        // count moved during settle
        count_change("count_change_in_settle");

        $display("samples compared: %0d", samples);
        $display("TOTAL failures %0d", failures);
        $finish;
    end

endmodule
