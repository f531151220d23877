// Self-checking testbench of the sequencer against a cycle model of its states.
`timescale 1ns / 1ps

module rocco_seq_check #(
    parameter int CHARGE_CYCLES = 8,
    parameter int KICK_CYCLES = 1,
    parameter int SETTLE_CYCLES = 8,
    parameter int STOP_CYCLES = 2,
    parameter int SEED = 1,
    parameter string LABEL = "default"
) (
    output logic done,
    output int failures
);

    localparam real PERIOD = 31.25;
    localparam real HALF = PERIOD / 2;
    localparam real EN_DELAY = 1.2;     // MCU clock to output
    localparam real CHECK_DELAY = 0.01; // after every zero-delay update
    localparam int WAKE_CYCLES = CHARGE_CYCLES + KICK_CYCLES + SETTLE_CYCLES;
    localparam int MESSAGES = 30;

    typedef enum int {OFF, CHARGE, KICK, SETTLE, RUN, STOP} phase_t;
    localparam int PHASES = 6;

    logic clk32 = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic en_a, fastchg, kick, release_clk, ready;

    bit clock_running = 1'b1;
    int seed = SEED;
    int model_checks = 0;
    int whole_pulses = 0;
    int en_rise_pulses = 0;
    realtime narrowest_pulse = 1.0e9;

    initial begin
        done = 1'b0;
        failures = 0;
    end

    // CLOCK
    // The clock keeps its grid while it is stopped, so a restart lands on it.
    always begin
        #(HALF);
        if (clock_running)
            clk32 = ~clk32;
    end

    rocco_seq #(
        .CHARGE_CYCLES(CHARGE_CYCLES),
        .KICK_CYCLES(KICK_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .STOP_CYCLES(STOP_CYCLES)
    ) dut (
        .clk32(clk32),
        .rst_n(rst_n),
        .en(en),
        .en_a(en_a),
        .fastchg(fastchg),
        .kick(kick),
        .release_clk(release_clk),
        .ready(ready)
    );

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGES)
            $display("FAIL %s %0.3f ns: %s", LABEL, $realtime, message);
        else if (failures == MESSAGES + 1)
            $display("FAIL %s: further messages suppressed", LABEL);
    endtask

    // REFERENCE MODEL
    // One step for each rising edge of CLK32. The first synchroniser stage
    // also loads EN when EN rises in the high phase of CLK32 while the
    // clock gate is closed, because the gate then passes a short pulse.
    phase_t phase = OFF;
    int remaining = 0;
    bit first_stage = 1'b0;
    bit second_stage = 1'b0;
    bit gate_idle = 1'b1;
    bit model_valid = 1'b0;

    always @(negedge rst_n) begin
        phase = OFF;
        remaining = 0;
        first_stage = 1'b0;
        second_stage = 1'b0;
        gate_idle = 1'b1;
        model_valid = 1'b1;
    end

    always @(posedge clk32)
        if (rst_n) begin
            case (phase)
                OFF:
                    if (second_stage) begin
                        phase = CHARGE;
                        remaining = CHARGE_CYCLES;
                    end
                CHARGE, KICK, SETTLE:
                    if (!second_stage)
                        phase = OFF;
                    else begin
                        remaining--;
                        if (remaining == 0) begin
                            if (phase == CHARGE) begin
                                phase = KICK;
                                remaining = KICK_CYCLES;
                            end else if (phase == KICK) begin
                                phase = SETTLE;
                                remaining = SETTLE_CYCLES;
                            end else
                                phase = RUN;
                        end
                    end
                RUN:
                    if (!second_stage) begin
                        phase = STOP;
                        remaining = STOP_CYCLES;
                    end
                STOP: begin
                    remaining--;
                    if (remaining == 0)
                        phase = OFF;
                end
            endcase
            second_stage = first_stage;
            first_stage = en;
        end

    always @(negedge clk32)
        if (rst_n)
            gate_idle = phase == OFF && !first_stage && !second_stage;

    always @(posedge en)
        if (rst_n && clk32 && gate_idle)
            first_stage = 1'b1;

    function automatic logic [4:0] expected();
        return {phase != OFF, phase == CHARGE, phase == KICK, phase == RUN, phase == RUN};
    endfunction

    function automatic logic [4:0] outputs();
        return {en_a, fastchg, kick, release_clk, ready};
    endfunction

    task automatic compare_model(input string event_name);
        if (!model_valid)
            return;
        model_checks++;
        if (outputs() !== expected())
            fail($sformatf("after %s in %s: outputs %b (EN_A FASTCHG KICK RELEASE READY), model %b",
                           event_name, phase.name(), outputs(), expected()));
        if (dut.gated_clk === 1'bx || dut.gated_clk === 1'bz)
            fail($sformatf("after %s: gated clock unknown", event_name));
    endtask

    always @(posedge clk32) begin #(CHECK_DELAY); compare_model("CLK32 rise"); end
    always @(negedge clk32) begin #(CHECK_DELAY); compare_model("CLK32 fall"); end
    always @(en) begin #(CHECK_DELAY); compare_model("EN edge"); end
    always @(posedge rst_n) begin #(CHECK_DELAY); compare_model("RST_N release"); end

    // CYCLE COUNTS
    // Output edges in units of CLK32 rising edges, taken from the outputs alone.
    int cycle = 0;
    int en_rise_cycle, en_fall_cycle;
    int en_a_rise, en_a_fall, fastchg_rise, fastchg_fall, kick_rise, kick_fall;
    int release_rise, release_fall, ready_rise, ready_fall;
    logic [4:0] last_outputs = 5'b0;

    always @(posedge clk32) begin
        #(CHECK_DELAY);
        cycle++;
        if (en_a && !last_outputs[4]) en_a_rise = cycle;
        if (!en_a && last_outputs[4]) en_a_fall = cycle;
        if (fastchg && !last_outputs[3]) fastchg_rise = cycle;
        if (!fastchg && last_outputs[3]) fastchg_fall = cycle;
        if (kick && !last_outputs[2]) kick_rise = cycle;
        if (!kick && last_outputs[2]) kick_fall = cycle;
        if (release_clk && !last_outputs[1]) release_rise = cycle;
        if (!release_clk && last_outputs[1]) release_fall = cycle;
        if (ready && !last_outputs[0]) ready_rise = cycle;
        if (!ready && last_outputs[0]) ready_fall = cycle;
        last_outputs = outputs();
    end

    always @(posedge en) en_rise_cycle = cycle;
    always @(negedge en) en_fall_cycle = cycle;

    task automatic expect_count(input string name, input int measured, input int wanted);
        if (measured != wanted)
            fail($sformatf("%s %0d cycles, expected %0d", name, measured, wanted));
    endtask

    // GATED CLOCK
    // Every high pulse of the gated clock must start on a rising edge of
    // CLK32 and end on a falling one. The one exception is the pulse that
    // EN's rise starts while the gate is closed, on which only the first
    // synchroniser stage may change. Pulses overlapping a reset are exempt
    // because every flip-flop is held clear.
    realtime clk_rise_time = -1.0, clk_fall_time = -1.0, en_rise_time = -1.0;
    realtime pulse_start;
    bit pulse_in_reset;
    logic [12:0] held_at_start;

    function automatic logic [12:0] held_registers();
        return {3'(dut.state), dut.count, dut.en_sync, en_a, fastchg, kick, release_clk, ready};
    endfunction

    always @(posedge clk32) clk_rise_time = $realtime;
    always @(negedge clk32) clk_fall_time = $realtime;
    always @(posedge en) en_rise_time = $realtime;
    always @(negedge rst_n) pulse_in_reset = 1'b1;

    always @(posedge dut.gated_clk) begin
        pulse_start = $realtime;
        held_at_start = held_registers();
        pulse_in_reset = !rst_n;
        if (model_valid && rst_n && !en && gate_idle)
            fail("gated clock rises in power-down");
    end

    always @(negedge dut.gated_clk) begin : pulse_check
        realtime pulse_end, width;
        bit starts_clean, ends_clean, from_en;
        pulse_end = $realtime;
        width = pulse_end - pulse_start;
        #(CHECK_DELAY);
        if (model_valid && !pulse_in_reset && rst_n) begin
            starts_clean = pulse_start == clk_rise_time;
            ends_clean = pulse_end == clk_fall_time;
            from_en = pulse_start == en_rise_time;
            if (starts_clean && ends_clean) begin
                whole_pulses++;
                if (width < narrowest_pulse)
                    narrowest_pulse = width;
                if (width < HALF - 0.001)
                    fail($sformatf("gated clock pulse of %0.3f ns", width));
            end else if (from_en && ends_clean) begin
                en_rise_pulses++;
                if (held_registers() !== held_at_start)
                    fail($sformatf("registers beyond the first synchroniser stage change on a %0.3f ns pulse at EN rise",
                                   width));
            end else
                fail($sformatf("cut gated clock pulse of %0.3f ns in %s (start %s, end %s)", width,
                               phase.name(), starts_clean ? "whole" : "cut", ends_clean ? "whole" : "cut"));
        end
    end

    // COVERAGE
    int en_rises[PHASES];
    int en_falls[PHASES];
    int resets[PHASES];
    int stops[PHASES];

    initial
        for (int i = 0; i < PHASES; i++) begin
            en_rises[i] = 0;
            en_falls[i] = 0;
            resets[i] = 0;
            stops[i] = 0;
        end

    function automatic string phase_name(input int index);
        phase_t value;
        value = phase_t'(index);
        return value.name();
    endfunction

    // STIMULUS
    realtime last_en_change = -1.0e6;

    task automatic set_en(input logic value);
        if (value == en)
            return;
        if ($realtime - last_en_change < PERIOD - 0.001)
            fail("stimulus holds EN under one period");
        if (value)
            en_rises[phase]++;
        else
            en_falls[phase]++;
        last_en_change = $realtime;
        en = value;
    endtask

    // EN from the MCU's own flip-flop, changing just after a rising edge of CLK32
    task automatic en_for(input logic value, input int periods);
        @(posedge clk32);
        #(EN_DELAY);
        set_en(value);
        repeat (periods - 1) @(posedge clk32);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk32);
    endtask

    function automatic realtime random_offset();
        int step;
        step = $unsigned($random(seed)) % 29000;
        // keep 0.3 ns away from both clock edges
        return 0.3 + step * 0.001 + (step >= 15025 ? 0.6 : 0.0);
    endfunction

    task automatic assert_reset(input string where);
        resets[phase]++;
        rst_n = 1'b0;
        #(CHECK_DELAY);
        if (outputs() !== 5'b0)
            fail($sformatf("outputs %b right after RST_N asserts %s", outputs(), where));
    endtask

    task automatic release_reset();
        @(posedge clk32);
        #(EN_DELAY);
        rst_n = 1'b1;
    endtask

    task automatic stop_clock(input logic level, input int periods);
        if (level)
            @(posedge clk32);
        else
            @(negedge clk32);
        clock_running = 1'b0;
        stops[phase]++;
        #(periods * PERIOD - HALF / 2);
        clock_running = 1'b1;
    endtask

    task automatic settle_off();
        en_for(1'b0, 1);
        cycles(WAKE_CYCLES + STOP_CYCLES + 6);
    endtask

    // TESTS
    task automatic power_up_reset();
        int pulses;
        #2.0;
        assert_reset("before any clock");
        if (dut.gated_clk !== 1'b0)
            fail($sformatf("gated clock %b during reset with CLK32 low", dut.gated_clk));
        cycles(3);
        release_reset();
        cycles(4);
        pulses = whole_pulses + en_rise_pulses;
        cycles(20);
        if (whole_pulses + en_rise_pulses != pulses)
            fail("gated clock runs in power-down");
    endtask

    task automatic nominal_wake(input bit en_in_low_phase);
        if (en_in_low_phase) begin
            @(negedge clk32);
            #(EN_DELAY);
            set_en(1'b1);
        end else
            en_for(1'b1, 1);
        wait (ready === 1'b1);
        cycles(1);
        #(CHECK_DELAY);
        expect_count("EN rise to EN_A rise", en_a_rise - en_rise_cycle, en_in_low_phase ? 3 : 2);
        expect_count("EN_A rise to FASTCHG rise", fastchg_rise - en_a_rise, 0);
        expect_count("CHARGE", fastchg_fall - fastchg_rise, CHARGE_CYCLES);
        expect_count("FASTCHG fall to KICK rise", kick_rise - fastchg_fall, 0);
        expect_count("KICK", kick_fall - kick_rise, KICK_CYCLES);
        expect_count("SETTLE", release_rise - kick_fall, SETTLE_CYCLES);
        expect_count("RELEASE rise to READY rise", ready_rise - release_rise, 0);
        cycles(5);
        en_for(1'b0, 1);
        wait (en_a === 1'b0);
        cycles(1);
        #(CHECK_DELAY);
        expect_count("EN fall to RELEASE fall", release_fall - en_fall_cycle, 3);
        expect_count("RELEASE fall to READY fall", ready_fall - release_fall, 0);
        expect_count("STOP", en_a_fall - release_fall, STOP_CYCLES);
        cycles(6);
    endtask

    // EN high, low and high again for every combination of lengths, so that
    // EN rises and falls in every state and at every count
    task automatic en_sweep();
        for (int high = 1; high <= WAKE_CYCLES + 4; high++)
            for (int low = 1; low <= STOP_CYCLES + 4; low++)
                for (int again = 1; again <= 3; again++) begin
                    en_for(1'b1, high);
                    en_for(1'b0, low);
                    en_for(1'b1, again == 3 ? WAKE_CYCLES + 4 : again);
                    settle_off();
                end
    endtask

    // Cycle AT of a wake-up followed by a shutdown
    task automatic walk_to(input int at);
        en_for(1'b1, 1);
        if (at > WAKE_CYCLES + 4) begin
            cycles(WAKE_CYCLES + 4);
            en_for(1'b0, at - WAKE_CYCLES - 4);
        end else
            cycles(at);
    endtask

    // RST_N at every cycle of a wake-up and shutdown, in both clock phases
    task automatic reset_sweep();
        for (int at = 0; at <= WAKE_CYCLES + STOP_CYCLES + 8; at++)
            for (int high_phase = 0; high_phase <= 1; high_phase++) begin
                walk_to(at);
                if (high_phase)
                    @(posedge clk32);
                else
                    @(negedge clk32);
                #(HALF / 3);
                assert_reset($sformatf("in %s", phase.name()));
                cycles(2);
                release_reset();
                cycles(WAKE_CYCLES + 4);
                settle_off();
            end
    endtask

    // CLK32 stopped in both levels at every cycle of a wake-up and shutdown,
    // and RST_N asserted while it is stopped
    task automatic stop_sweep();
        for (int at = 0; at <= WAKE_CYCLES + STOP_CYCLES + 8; at++)
            for (int level = 0; level <= 1; level++) begin
                walk_to(at);
                stop_clock(level, 7);
                cycles(3);
                if (at % 3 == 0) begin
                    if (level)
                        @(posedge clk32);
                    else
                        @(negedge clk32);
                    clock_running = 1'b0;
                    #(PERIOD);
                    assert_reset($sformatf("with CLK32 stopped in %s", phase.name()));
                    #(PERIOD);
                    rst_n = 1'b1;
                    #(PERIOD + HALF / 2);
                    clock_running = 1'b1;
                end
                cycles(WAKE_CYCLES + 4);
                settle_off();
            end
    endtask

    // EN pulses of one and two periods, from the MCU and at other phases,
    // and EN low for one and two periods in RUN
    task automatic short_pulses();
        for (int periods = 1; periods <= 2; periods++) begin
            en_for(1'b1, periods);
            settle_off();
            @(posedge clk32);
            #(HALF + 2.0);
            set_en(1'b1);
            #(periods * PERIOD + 0.6);
            set_en(1'b0);
            settle_off();
            en_for(1'b1, WAKE_CYCLES + 4);
            en_for(1'b0, periods);
            en_for(1'b1, WAKE_CYCLES + 4);
            settle_off();
        end
    endtask

    // Random EN, RST_N and clock stops with a fixed seed. EN and RST_N come
    // at any phase, but EN holds each level for more than one period.
    task automatic random_run(input int steps);
        int choice;
        realtime offset;
        for (int step = 0; step < steps; step++) begin
            choice = $unsigned($random(seed)) % 10;
            if (choice < 6) begin
                cycles(1 + $unsigned($random(seed)) % 3);
                offset = choice < 3 ? EN_DELAY : random_offset();
                @(posedge clk32);
                if ($realtime + offset - last_en_change < PERIOD + 0.5)
                    @(posedge clk32);
                #(offset);
                set_en(!en);
            end else if (choice == 6) begin
                @(posedge clk32);
                #(random_offset());
                assert_reset($sformatf("in %s", phase.name()));
                cycles($unsigned($random(seed)) % 3);
                @(posedge clk32);
                #(random_offset());
                rst_n = 1'b1;
            end else if (choice == 7)
                stop_clock($unsigned($random(seed)) % 2, 1 + $unsigned($random(seed)) % 8);
            else
                cycles(1 + $unsigned($random(seed)) % 30);
        end
        cycles(2);
        settle_off();
    endtask

    task automatic check_coverage();
        for (int i = 0; i < PHASES; i++) begin
            if (en_rises[i] == 0)
                fail($sformatf("coverage: EN never rose in %s", phase_name(i)));
            if (en_falls[i] == 0)
                fail($sformatf("coverage: EN never fell in %s", phase_name(i)));
            if (resets[i] == 0)
                fail($sformatf("coverage: RST_N never asserted in %s", phase_name(i)));
            if (stops[i] == 0)
                fail($sformatf("coverage: CLK32 never stopped in %s", phase_name(i)));
        end
        if (en_rise_pulses == 0)
            fail("coverage: no gated pulse at EN rise");
        if (model_checks < 1000)
            fail($sformatf("only %0d model checks", model_checks));
    endtask

    initial begin
        power_up_reset();
        nominal_wake(1'b0);
        nominal_wake(1'b1);
        en_sweep();
        reset_sweep();
        stop_sweep();
        short_pulses();
        random_run(600);
        check_coverage();
        $display("%s: CHARGE %0d KICK %0d SETTLE %0d STOP %0d, %0d cycles, %0d model checks, %0d whole gated pulses (narrowest %0.3f ns), %0d pulses at EN rise, %0d failed",
                 LABEL, CHARGE_CYCLES, KICK_CYCLES, SETTLE_CYCLES, STOP_CYCLES, cycle, model_checks,
                 whole_pulses, narrowest_pulse, en_rise_pulses, failures);
        done = 1'b1;
    end

endmodule


module rocco_seq_tb;

    localparam real TIME_LIMIT = 20.0e6;

    logic done_default, done_long, done_short;
    int failures_default, failures_long, failures_short;

    rocco_seq_check #(.SEED(11), .LABEL("default")) check_default (
        .done(done_default), .failures(failures_default));

    rocco_seq_check #(
        .CHARGE_CYCLES(12), .KICK_CYCLES(3), .SETTLE_CYCLES(5), .STOP_CYCLES(4),
        .SEED(23), .LABEL("long")
    ) check_long (.done(done_long), .failures(failures_long));

    rocco_seq_check #(
        .CHARGE_CYCLES(1), .KICK_CYCLES(1), .SETTLE_CYCLES(1), .STOP_CYCLES(1),
        .SEED(37), .LABEL("short")
    ) check_short (.done(done_short), .failures(failures_short));

    initial begin
        fork
            wait (done_default && done_long && done_short);
            #(TIME_LIMIT);
        join_any
        if (done_default && done_long && done_short)
            $display("failures = %0d", failures_default + failures_long + failures_short);
        else
            $display("FAIL: the bench did not finish in %0.0f ns of simulated time", TIME_LIMIT);
        $finish;
    end

endmodule
