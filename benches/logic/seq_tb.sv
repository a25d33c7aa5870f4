// Cycle-level testbench of the wake-up sequencer against a reference model.
`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 30517.578;  // 32.768 kHz

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b0;
    logic bias_on, hold, fast, ready;

    iritia_seq dut (.clk, .rst_n, .pd, .bias_on, .hold, .fast, .ready);

    // Counts as the RTL sets them
    int C, F, S, WAKE;

    initial begin
        C = dut.CORE_CYCLES;
        F = dut.FAST_CYCLES;
        S = dut.SETTLE_CYCLES;
        WAKE = C + F + S;
    end

    int failures = 0;
    int checks = 0;
    int ready_rises = 0;

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %0t ns: %s (bias_on %b hold %b fast %b ready %b)",
                     $time, what, bias_on, hold, fast, ready);
    endtask

    // REFERENCE MODEL
    // phase counts the cycles of a running wake sequence; negative values are
    // the reset state and the two power-down states.
    localparam int P_START = -1, P_HOLD = -2, P_OFF = -3;
    int phase;
    logic ref_meta, ref_synced;
    logic [3:0] expected;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= P_START;
            ref_meta <= 1'b0;
            ref_synced <= 1'b0;
        end else begin
            if (ref_synced && phase != P_HOLD && phase != P_OFF)
                phase <= P_HOLD;
            else if (phase == P_START)
                phase <= 0;
            else if (phase == P_HOLD)
                phase <= P_OFF;
            else if (phase == P_OFF)
                phase <= ref_synced ? P_OFF : 0;
            else if (phase < WAKE)
                phase <= phase + 1;
            ref_meta <= pd;
            ref_synced <= ref_meta;
        end

    always_comb
        case (phase)
            P_START: expected = 4'b1000;
            P_HOLD:  expected = 4'b1100;
            P_OFF:   expected = 4'b0100;
            default:
                if (phase < C)               expected = 4'b1100;
                else if (phase < C + F)      expected = 4'b1010;
                else if (phase < WAKE)       expected = 4'b1000;
                else                         expected = 4'b1001;
        endcase

    // CHECKS IN THE MIDDLE OF EVERY CYCLE
    logic bias_before = 1'b1, hold_before = 1'b0;

    always @(negedge clk) begin
        checks++;
        if ({bias_on, hold, fast, ready} !== expected)
            fail($sformatf("outputs differ from the reference model, expected %b", expected));
        if (!bias_on && !hold)
            fail("bias off with the servo free");
        if (hold && fast)
            fail("hold and fast together");
        if (ready && (hold || fast || !bias_on))
            fail("ready outside normal operation");
        if (bias_before && !bias_on && !hold_before)
            fail("bias off before the servo was held");
        bias_before = bias_on;
        hold_before = hold;
    end

    // TIMING OF READY AND POWER-DOWN
    // A pd pulse of under 3 cycles may end before the sequencer reaches OFF, or be
    // missed by the synchroniser, so ready's timing is checked after pulses of 3
    // cycles or more. The reference model still checks every cycle after short ones.
    realtime wake_start = 0;
    realtime pd_rise_time = 0;
    bit wake_from_reset = 1'b1;
    bit wake_timed = 1'b1;
    int short_pulses = 0;

    always @(posedge pd)
        pd_rise_time = $realtime;

    always @(negedge pd) begin
        wake_start = $realtime;
        wake_from_reset = 1'b0;
        wake_timed = $realtime - pd_rise_time >= 3 * PERIOD;
        if (!wake_timed)
            short_pulses++;
    end

    always @(posedge rst_n) begin
        wake_start = $realtime;
        wake_from_reset = 1'b1;
        wake_timed = 1'b1;
    end

    always @(posedge ready) begin
        realtime elapsed, earliest;
        ready_rises++;
        elapsed = $realtime - wake_start;
        earliest = wake_from_reset ? WAKE * PERIOD : (WAKE + 2) * PERIOD;
        if ((wake_from_reset || wake_timed) && (elapsed <= earliest || elapsed > earliest + PERIOD))
            fail($sformatf("ready rose %0.1f cycles after the wake began", elapsed / PERIOD));
    end

    always @(posedge pd) begin
        fork
            begin
                #(3 * PERIOD + 1);
                if (pd === 1'b1 && rst_n === 1'b1 && (ready || !hold || fast))
                    fail("ready low and servo held not within 3 cycles of pd rising");
                #(PERIOD);
                if (pd === 1'b1 && rst_n === 1'b1 && bias_on)
                    fail("bias on 4 cycles after pd rising");
            end
        join_none
    end

    always @(negedge rst_n) begin
        #1;
        if ({bias_on, hold, fast, ready} !== 4'b1000)
            fail("outputs not in the reset state 1 ns after rst_n fell");
    end

    // STIMULUS
    task automatic cycles(input real count);
        #(count * PERIOD);
    endtask

    task automatic pd_pulse(input real low_cycles, input real high_cycles);
        cycles(low_cycles);
        pd = 1'b1;
        cycles(high_cycles);
        pd = 1'b0;
    endtask

    integer seed = 20261;
    int rises_wanted = 0;

    initial begin
        // first power-up after reset
        cycles(3.3);
        rst_n = 1'b1;
        cycles(WAKE + 30);
        rises_wanted++;

        // plain power-down and wake-up
        pd_pulse(0, 50.6);
        cycles(WAKE + 30);
        rises_wanted++;

        // pd again during each wake phase, then a full wake
        pd_pulse(0, 20);
        pd_pulse(C / 2, 7.2);
        pd_pulse(C + F / 2, 7.7);
        pd_pulse(C + F + S / 2, 3.1);
        cycles(WAKE + 30);
        rises_wanted++;

        // pd shorter than a cycle, and pd low for a single cycle
        pd = 1'b1;
        #(PERIOD * 0.4);
        pd = 1'b0;
        cycles(10);
        pd_pulse(0, 30);
        pd_pulse(1, 30);
        cycles(WAKE + 30);
        rises_wanted++;

        // reset during a wake and during power-down, pd high at release
        pd_pulse(0, 10);
        cycles(C + 5.5);
        rst_n = 1'b0;
        cycles(2.2);
        rst_n = 1'b1;
        cycles(WAKE + 30);
        rises_wanted++;
        pd = 1'b1;
        cycles(20);
        rst_n = 1'b0;
        cycles(3.6);
        rst_n = 1'b1;
        cycles(40);
        pd = 1'b0;
        cycles(WAKE + 30);
        rises_wanted++;

        // random pd pulses at any phase of the clock
        repeat (80) begin
            real low_cycles, high_cycles;
            low_cycles = ($unsigned($random(seed)) % (WAKE + 40)) + ($unsigned($random(seed)) % 1000) / 1000.0;
            high_cycles = ($unsigned($random(seed)) % 60) + ($unsigned($random(seed)) % 1000) / 1000.0;
            pd_pulse(low_cycles, high_cycles);
        end
        cycles(WAKE + 30);

        if (ready_rises < rises_wanted)
            fail($sformatf("ready rose %0d times, at least %0d expected", ready_rises, rises_wanted));
        if (checks < 1000)
            fail("too few cycles checked");
        $display("core_cycles = %0d", C);
        $display("fast_cycles = %0d", F);
        $display("settle_cycles = %0d", S);
        $display("seq_checks = %0d", checks);
        $display("seq_ready_rises = %0d", ready_rises);
        $display("seq_short_pulses = %0d", short_pulses);
        $display("seq_failures = %0d", failures);
        $finish;
    end

endmodule
