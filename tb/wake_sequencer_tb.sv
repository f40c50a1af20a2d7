// Self-checking testbench of the wake sequencer against a cycle model

`timescale 1ns/1ps

module wake_sequencer_tb;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [7:0] settle_count = 8'd100;

    logic bias_en, settle, settle_n, ready;

    wake_sequencer dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .settle_count(settle_count),
        .bias_en(bias_en), .settle(settle), .settle_n(settle_n), .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // cycles counts the edges since the twice-sampled enable was first seen high.
    // bias_en follows from cycle 1, settle covers cycles 1 to the clamped count,
    // and ready follows from the cycle after that.
    logic   model_meta, model_sync;
    integer model_cycles;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_meta   <= 1'b0;
            model_sync   <= 1'b0;
            model_cycles <= 0;
        end else begin
            model_meta   <= enable;
            model_sync   <= model_meta;
            model_cycles <= model_sync ? model_cycles + 1 : 0;
        end
    end

    function automatic integer clamped(input integer count);
        if (count < 64)
            return 64;
        if (count > 176)
            return 176;
        return count;
    endfunction

    wire model_bias_en  = model_cycles >= 1;
    wire model_settle   = model_cycles >= 1 && model_cycles <= clamped(settle_count);
    wire model_settle_n = !model_settle;
    wire model_ready    = model_cycles > clamped(settle_count);

    // Comparison
    // Outputs are compared in the middle of every clock period and just after
    // each reset assertion, so both clocked and asynchronous behaviour count.
    integer failures = 0;
    integer case_failures = 0;
    integer samples = 0;
    string  case_name = "start";

    task automatic compare(input string where);
        samples = samples + 1;
        if ({bias_en, settle, settle_n, ready} !==
            {model_bias_en, model_settle, model_settle_n, model_ready}) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            if (case_failures <= 3)
                $display("  mismatch in %s at %0t (%s): dut %b%b%b%b model %b%b%b%b",
                         case_name, $time, where, bias_en, settle, settle_n, ready,
                         model_bias_en, model_settle, model_settle_n, model_ready);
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
    // the clamped count, and bias_en rises on the third clock edge after enable.
    integer settle_cycles = 0;
    integer enable_edges = -1;
    integer bias_latency = -1;

    always @(posedge clk) begin
        #1;
        if (settle)
            settle_cycles = settle_cycles + 1;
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
        enable_edges = -1;
        bias_latency = -1;
    endtask

    task automatic end_case(input integer expected_settle);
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
        $display("case %-24s %s (%0d mismatches)", case_name,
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

    // One complete wake at a given count, enabled at a given phase
    task automatic full_wake(input string name, input integer count, input real offset);
        begin_case(name);
        settle_count = count[7:0];
        idle_reset();
        raise_enable(offset);
        cycles(clamped(count) + 12);
        at_phase(offset);
        enable = 1'b0;
        cycles(8);
        end_case(clamped(count));
    endtask

    // Enable withdrawn during the settle phase, then a complete wake
    task automatic early_fall(input string name, input integer settle_cycle);
        begin_case(name);
        settle_count = 8'd100;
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
        end_case(100);
    endtask

    // Reset asserted part way through a phase, with enable kept high
    task automatic reset_in_phase(input string name, input integer cycles_after_enable);
        begin_case(name);
        settle_count = 8'd70;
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
        end_case(70);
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
        reset_in_phase("reset_idle", -1);
        reset_in_phase("reset_synchroniser", 1);
        reset_in_phase("reset_settle", 30);
        reset_in_phase("reset_audio", 90);

        $display("samples compared: %0d", samples);
        $display("TOTAL failures %0d", failures);
        $finish;
    end

endmodule
