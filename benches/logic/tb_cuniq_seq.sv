// Self-checking bench of the power-up sequencer, in Icarus.
// A reference model, written from the sequencer's timing table (EN seen at the second CLK
// rise that samples it high, DIV_RST low RELEASE_CYCLES rises later, READY READY_CYCLES
// rises after that and gated by EN, everything cleared at once by RST_N), runs beside the
// RTL. Between CLK edges the bench compares the two; from the first assertion of RST_N on,
// an unknown or floating output is a failure too (the reset test). EN moves at random
// times from a fixed seed, asynchronous to CLK, in four phases: long enables, pulses
// shorter than the synchroniser, enables that fall mid-count, and chip resets in the
// middle of a sequence. The bench prints "failures = N" and what it exercised; an
// exercise that never happened counts as a failure, so a bench that tests nothing fails.

`timescale 1ns / 1ps
`default_nettype none

module tb_cuniq_seq;

    localparam int unsigned RELEASE_CYCLES = 1;
    localparam int unsigned READY_CYCLES = 17;
    localparam realtime HALF = 20.833;   // 24 MHz reference clock
    localparam realtime PERIOD = 2 * HALF;
    localparam int SEED = 20261223;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'b0;
    wire  div_rst, ready;

    cuniq_seq #(.RELEASE_CYCLES(RELEASE_CYCLES), .READY_CYCLES(READY_CYCLES)) dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .DIV_RST(div_rst), .READY(ready)
    );

    always #(HALF) clk = ~clk;

    // ---------------------------------------------------------------- reference model
    // rises: CLK rises since RST_N went high; seen_high: consecutive rises at which EN
    // counted as seen; en_a and en_b: EN as sampled at the last two rises (0 in reset).
    int  rises = 0;
    int  seen_high = 0;
    bit  en_a = 0, en_b = 0;
    bit  ref_div_rst = 1;
    bit  ref_ready_q = 0;
    bit  seen;

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            rises = 0; seen_high = 0; en_a = 0; en_b = 0;
            ref_div_rst = 1; ref_ready_q = 0;
        end else begin
            // the sequencer acts on a rise only once two rises have followed RST_N
            // (the reset synchroniser); EN's own synchroniser samples from the first
            seen = en_b;
            rises = rises + 1;
            en_b = en_a;
            en_a = en;
            if (rises > 2) begin
                seen_high = seen ? seen_high + 1 : 0;
                ref_div_rst = seen_high < RELEASE_CYCLES;
                ref_ready_q = seen_high >= RELEASE_CYCLES + READY_CYCLES;
            end
        end
    end

    // ---------------------------------------------------------------- checks
    int failures = 0;
    int checks = 0;
    bit reset_seen = 0;

    task automatic check(input string where);
        bit exp_ready;
        checks++;
        if (!reset_seen) return;
        exp_ready = ref_ready_q && (en === 1'b1);
        if ($isunknown(div_rst) || $isunknown(ready)) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s t=%0t ns: unknown output DIV_RST=%b READY=%b", where,
                         $realtime, div_rst, ready);
        end else if (div_rst !== ref_div_rst || ready !== exp_ready) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s t=%0t ns: DIV_RST=%b READY=%b, expected %b %b", where,
                         $realtime, div_rst, ready, ref_div_rst, exp_ready);
        end
    endtask

    // between edges, where every output has settled
    always @(negedge clk) check("mid-cycle");

    // READY must follow EN down at once, and RST_N must clear the outputs at once
    always @(negedge en) begin
        #1 check("after EN fell");
    end
    always @(negedge rst_n) begin
        reset_seen = 1;
        #1 check("after RST_N fell");
    end

    // ---------------------------------------------------------------- what was exercised
    int n_ready_rises = 0;      // READY rose
    int n_short_pulses = 0;     // EN pulses shorter than one CLK period
    int n_missed_pulses = 0;    // ... of which the synchroniser never saw
    int n_fall_mid_count = 0;   // EN fell after DIV_RST fell but before READY rose
    int n_reset_mid_seq = 0;    // RST_N fell while DIV_RST was low
    int n_en_during_reset = 0;  // EN rose while RST_N was low

    // the outputs as the last mid-cycle check saw them, so that a monitor never races the
    // edge that it counts
    logic last_div_rst = 1'b1, last_ready = 1'b0;
    always @(negedge clk) begin
        if (reset_seen && last_ready !== 1'b1 && ready === 1'b1) n_ready_rises++;
        last_div_rst = div_rst;
        last_ready = ready;
    end
    always @(negedge en) if (rst_n === 1'b1 && last_div_rst === 1'b0 && last_ready === 1'b0)
        n_fall_mid_count++;
    always @(negedge rst_n) if (last_div_rst === 1'b0) n_reset_mid_seq++;
    always @(posedge en) if (rst_n === 1'b0) n_en_during_reset++;

    // ---------------------------------------------------------------- stimulus
    int seed = SEED;

    // rises that sampled EN high during the current pulse
    int seen_count_snapshot = 0;
    always @(posedge clk) if (en === 1'b1) seen_count_snapshot++;
    always @(posedge en) seen_count_snapshot = 0;

    // a random wait in ps that never ends within 50 ps of a CLK edge, so that the RTL and
    // the model never race on an input that changes at the edge itself
    task automatic wait_async(input int min_ps, input int max_ps);
        int ps;
        realtime t_end, phase;
        ps = min_ps + ($unsigned($random(seed)) % (max_ps - min_ps + 1));
        t_end = $realtime + ps / 1000.0;
        phase = t_end - PERIOD * $floor(t_end / PERIOD);
        if (phase < 0.05 || (phase > HALF - 0.05 && phase < HALF + 0.05) || phase > PERIOD - 0.05)
            ps += 200;
        #(ps / 1000.0);
    endtask

    task automatic short_pulse();
        en = 1'b1;
        wait_async(100, 30000);     // 0.1 to 30 ns: under one CLK period
        en = 1'b0;
        n_short_pulses++;
        // a pulse that fell before any rise sampled it is never seen
        if (seen_count_snapshot == 0) n_missed_pulses++;
    endtask

    initial begin
        // the reset test: RST_N unknown, then asserted with EN unknown and low
        en = 1'bx;
        #(3.1);
        rst_n = 1'b0;
        #(5.0);
        en = 1'b0;
        wait_async(50000, 90000);
        rst_n = 1'b1;

        // 1: long enables, each to READY and on
        repeat (6) begin
            wait_async(10000, 200000);
            en = 1'b1;
            wait_async((RELEASE_CYCLES + READY_CYCLES + 6) * 41667, 60 * 41667);
            en = 1'b0;
        end

        // 2: pulses shorter than the synchroniser, alone and in bursts
        repeat (40) begin
            wait_async(5000, 150000);
            short_pulse();
        end

        // 3: enables that fall mid-count, at every count
        for (int k = 0; k < READY_CYCLES + 4; k++) begin
            wait_async(200000, 300000);
            en = 1'b1;
            wait_async((2 + RELEASE_CYCLES + k) * 41667, (3 + RELEASE_CYCLES + k) * 41667);
            en = 1'b0;
        end

        // 4: the chip reset in the middle of a sequence, with EN held or moving
        repeat (12) begin
            wait_async(100000, 200000);
            en = 1'b1;
            wait_async(2 * 41667, (RELEASE_CYCLES + READY_CYCLES + 4) * 41667);
            rst_n = 1'b0;
            wait_async(1000, 120000);
            en = 1'b0;
            wait_async(1000, 60000);
            if ($random(seed) & 1) en = 1'b1;
            wait_async(1000, 60000);
            rst_n = 1'b1;
            wait_async(10 * 41667, 40 * 41667);
            en = 1'b0;
        end

        // 5: random toggling of EN and, rarely, RST_N
        repeat (300) begin
            wait_async(200, 1200000);
            if (($unsigned($random(seed)) % 16) == 0) begin
                rst_n = 1'b0;
                wait_async(200, 100000);
                rst_n = 1'b1;
            end else begin
                en = ~en;
            end
        end

        wait_async(1000000, 1000000);
        report();
        $finish;
    end

    task automatic report();
        int missing;
        missing = 0;
        $display("checks = %0d", checks);
        $display("ready_rises = %0d", n_ready_rises);
        $display("short_pulses = %0d", n_short_pulses);
        $display("short_pulses_never_sampled = %0d", n_missed_pulses);
        $display("en_falls_mid_count = %0d", n_fall_mid_count);
        $display("resets_mid_sequence = %0d", n_reset_mid_seq);
        $display("en_rises_in_reset = %0d", n_en_during_reset);
        if (n_ready_rises == 0) begin missing++; $display("FAIL READY never rose"); end
        if (n_short_pulses == 0) begin missing++; $display("FAIL no short pulse"); end
        if (n_missed_pulses == 0) begin missing++; $display("FAIL no pulse went unseen"); end
        if (n_fall_mid_count == 0) begin missing++; $display("FAIL EN never fell mid-count"); end
        if (n_reset_mid_seq == 0) begin missing++; $display("FAIL RST_N never fell mid-sequence"); end
        if (n_en_during_reset == 0) begin missing++; $display("FAIL EN never rose in reset"); end
        $display("failures = %0d", failures + missing);
    endtask

endmodule

`default_nettype wire
