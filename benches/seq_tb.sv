// ============================================================================
// seq_tb.sv               sequencer against its timing reference
// ============================================================================
`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// One sequencer beside the reference
// ----------------------------------------------------------------------------
module sequencer_check #(
    parameter string Name = "check"
) (
    input logic pd,
    input logic refclk
);

    localparam realtime Settle    = 0.01;
    localparam int      Displayed = 10;

    logic dut_buf_en, dut_ready;
    logic model_buf_en, model_ready;

    sequencer dut (
        .pd     (pd),
        .refclk (refclk),
        .buf_en (dut_buf_en),
        .ready  (dut_ready)
    );

    sequencer_model model (
        .pd     (pd),
        .refclk (refclk),
        .buf_en (model_buf_en),
        .ready  (model_ready)
    );

    int failures = 0;
    int unknowns = 0;
    int compares = 0;
    int reset_samples = 0;

    // ------------------------------------------------------------------------
    // Comparison after every input and output change
    // ------------------------------------------------------------------------
    // Icarus 13 can return 1 from $isunknown on a concatenation of known bits,
    // so each output is tested on its own.
    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic compare();
        #Settle;
        compares++;
        if (pd === 1'b1)
            reset_samples++;

        if (unknown(dut_buf_en) || unknown(dut_ready))
            unknowns++;

        if (dut_buf_en !== model_buf_en || dut_ready !== model_ready) begin
            failures++;
            if (failures <= Displayed)
                $display("%s at %.3f ns: BUF_EN %b READY %b, reference %b %b (PD %b REFCLK %b)",
                         Name, $realtime, dut_buf_en, dut_ready,
                         model_buf_en, model_ready, pd, refclk);
        end
    endtask

    initial
        fork compare(); join_none

    always @(pd or refclk or dut_buf_en or dut_ready or model_buf_en or model_ready)
        fork compare(); join_none

    // ------------------------------------------------------------------------
    // Rising edges of each output
    // ------------------------------------------------------------------------
    // A pulse narrower than the settling delay escapes the comparison, so the
    // rising edges of both sides are counted as well.
    int dut_bufen_rises = 0, dut_ready_rises = 0;
    int model_bufen_rises = 0, model_ready_rises = 0;

    always @(posedge dut_buf_en)   dut_bufen_rises++;
    always @(posedge dut_ready)    dut_ready_rises++;
    always @(posedge model_buf_en) model_bufen_rises++;
    always @(posedge model_ready)  model_ready_rises++;

    // ------------------------------------------------------------------------
    // Closing checks
    // ------------------------------------------------------------------------
    function automatic int closing_failures(input int expected_ready_rises);
        int found = 0;

        if (dut_bufen_rises != model_bufen_rises || dut_ready_rises != model_ready_rises) begin
            $display("%s: BUF_EN rose %0d and READY %0d times, reference %0d and %0d",
                     Name, dut_bufen_rises, dut_ready_rises,
                     model_bufen_rises, model_ready_rises);
            found++;
        end

        if (model_ready_rises != expected_ready_rises) begin
            $display("%s: stimulus reached READY %0d times, %0d planned",
                     Name, model_ready_rises, expected_ready_rises);
            found++;
        end

        if (compares == 0 || reset_samples == 0) begin
            $display("%s: %0d comparisons, %0d in power-down", Name, compares, reset_samples);
            found++;
        end

        return found;
    endfunction

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
module seq_tb;

    localparam realtime HalfPeriod = 15.625;
    localparam realtime Guard      = 0.1;
    localparam int      Run        = 20;
    localparam int      Sequences  = 40;
    localparam realtime Watchdog   = 1e6;

    // ------------------------------------------------------------------------
    // Clock with stop and restart
    // ------------------------------------------------------------------------
    // Ticks fall every half period whether REFCLK runs or not, so every REFCLK
    // edge lies on their grid and the stimulus keeps PD off it by Guard.
    logic pd         = 1'b1;
    logic refclk     = 1'b0;
    logic clock_run  = 1'b1;
    event tick;

    initial forever begin
        #HalfPeriod;
        if (clock_run)
            refclk = ~refclk;
        -> tick;
    end

    int expected_main = 0;

    sequencer_check #(.Name("main")) main_check (.pd(pd), .refclk(refclk));

    // ------------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------------
    // With the clock stopped the level is whatever it stopped at, and the
    // step waits for one tick.
    task automatic wait_level(input logic level);
        @(tick);
        while (clock_run && refclk !== level)
            @(tick);
    endtask

    task automatic at_phase(input logic level, input realtime offset);
        wait_level(level);
        #offset;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (2 * cycles) @(tick);
    endtask

    task automatic release_pd(input logic level, input realtime offset);
        at_phase(level, offset);
        pd = 1'b0;
    endtask

    task automatic assert_pd(input logic level, input realtime offset);
        at_phase(level, offset);
        pd = 1'b1;
    endtask

    // the pulse is stretched where its end would fall within Guard of a tick
    function automatic realtime clear_width(input realtime width);
        realtime stop  = $realtime + width;
        realtime phase = stop - HalfPeriod * $floor(stop / HalfPeriod);

        if (phase < Guard)
            return width + Guard;
        if (phase > HalfPeriod - Guard)
            return width + 2 * Guard;
        return width;
    endfunction

    task automatic pulse_pd(input logic level, input realtime offset, input realtime width);
        at_phase(level, offset);
        pd = 1'b1;
        #(clear_width(width));
        pd = 1'b0;
    endtask

    task automatic full_sequence(input logic level, input realtime offset);
        release_pd(level, offset);
        wait_cycles(Run);
        expected_main++;
    endtask

    task automatic stop_clock(input logic level);
        while (refclk !== level)
            @(tick);
        clock_run = 1'b0;
    endtask

    task automatic start_clock();
        @(tick);
        clock_run = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Release in either REFCLK phase
    // ------------------------------------------------------------------------
    task automatic release_cases();
        wait_cycles(4);
        full_sequence(1'b1, 3.1);

        assert_pd(1'b0, 5.0);
        wait_cycles(3);
        full_sequence(1'b0, 7.2);

        // just after the rising edge, and just before the next one
        assert_pd(1'b1, 9.0);
        wait_cycles(2);
        full_sequence(1'b1, Guard);
        assert_pd(1'b0, 2.0);
        wait_cycles(2);
        full_sequence(1'b0, HalfPeriod - Guard);
    endtask

    // ------------------------------------------------------------------------
    // PD pulses shorter than one REFCLK period
    // ------------------------------------------------------------------------
    task automatic glitch_cases();
        // while running, each restarts the whole sequence
        pulse_pd(1'b1, 4.0, 2.0);
        wait_cycles(Run);
        expected_main++;
        pulse_pd(1'b0, 6.0, 0.5);
        wait_cycles(Run);
        expected_main++;
        pulse_pd(1'b0, 12.0, 8.0);
        wait_cycles(Run);
        expected_main++;
        pulse_pd(1'b1, 10.0, 10.0);
        wait_cycles(Run);
        expected_main++;
        pulse_pd(1'b0, 3.0, Guard);
        wait_cycles(Run);
        expected_main++;
        pulse_pd(1'b1, 1.0, 2 * HalfPeriod - 2.0);
        wait_cycles(Run);
        expected_main++;

        // while counting, before BUF_EN
        assert_pd(1'b1, 5.0);
        wait_cycles(2);
        release_pd(1'b0, 4.0);
        wait_cycles(6);
        pulse_pd(1'b1, 7.0, 3.0);
        wait_cycles(9);
        pulse_pd(1'b0, 2.0, 1.0);
        wait_cycles(4);
        pulse_pd(1'b0, 14.0, 4.0);
        wait_cycles(Run);
        expected_main++;

        // while counting, between BUF_EN and READY
        assert_pd(1'b0, 8.0);
        wait_cycles(2);
        release_pd(1'b0, 8.0);
        wait_cycles(15);
        pulse_pd(1'b1, 6.0, 0.3);
        wait_cycles(Run);
        expected_main++;
    endtask

    // ------------------------------------------------------------------------
    // PD held during the count
    // ------------------------------------------------------------------------
    task automatic count_cases();
        assert_pd(1'b1, 2.0);
        wait_cycles(2);
        release_pd(1'b1, 11.0);
        wait_cycles(7);
        assert_pd(1'b0, 9.5);
        wait_cycles(5);
        full_sequence(1'b0, 1.5);

        assert_pd(1'b1, 12.0);
        wait_cycles(3);
        release_pd(1'b0, 0.7);
        wait_cycles(15);
        assert_pd(1'b1, 4.4);
        wait_cycles(4);
        full_sequence(1'b1, 6.6);
    endtask

    // ------------------------------------------------------------------------
    // REFCLK stopped and restarted
    // ------------------------------------------------------------------------
    task automatic clock_cases();
        // stopped in power-down at either level, released while stopped
        assert_pd(1'b0, 3.0);
        stop_clock(1'b1);
        wait_cycles(2);
        release_pd(1'b1, 5.0);
        wait_cycles(10);
        start_clock();
        wait_cycles(Run);
        expected_main++;

        assert_pd(1'b1, 3.0);
        stop_clock(1'b0);
        wait_cycles(2);
        release_pd(1'b0, 5.0);
        wait_cycles(10);
        start_clock();
        wait_cycles(Run);
        expected_main++;

        // stopped and restarted within power-down
        assert_pd(1'b1, 8.0);
        stop_clock(1'b0);
        wait_cycles(5);
        start_clock();
        wait_cycles(3);
        full_sequence(1'b0, 10.0);

        assert_pd(1'b0, 8.0);
        stop_clock(1'b1);
        wait_cycles(5);
        start_clock();
        wait_cycles(3);
        full_sequence(1'b1, 10.0);

        // absent during the count, in either level
        assert_pd(1'b1, 2.5);
        wait_cycles(2);
        release_pd(1'b0, 2.5);
        wait_cycles(8);
        stop_clock(1'b1);
        wait_cycles(30);
        start_clock();
        wait_cycles(Run);
        expected_main++;

        assert_pd(1'b0, 2.5);
        wait_cycles(2);
        release_pd(1'b1, 2.5);
        wait_cycles(14);
        stop_clock(1'b0);
        wait_cycles(30);
        start_clock();
        wait_cycles(Run);
        expected_main++;

        // PD pulse while the clock is absent during the count
        assert_pd(1'b1, 6.0);
        wait_cycles(2);
        release_pd(1'b1, 6.0);
        wait_cycles(9);
        stop_clock(1'b1);
        wait_cycles(3);
        pulse_pd(1'b1, 4.0, 5.0);
        wait_cycles(3);
        start_clock();
        wait_cycles(Run);
        expected_main++;

        // stopped after READY, PD entered and left while stopped
        stop_clock(1'b0);
        wait_cycles(3);
        assert_pd(1'b0, 7.0);
        wait_cycles(3);
        release_pd(1'b0, 7.0);
        wait_cycles(5);
        start_clock();
        wait_cycles(Run);
        expected_main++;
    endtask

    // ------------------------------------------------------------------------
    // Random release sequences
    // ------------------------------------------------------------------------
    // A short run of at most 15 cycles ends at most 16 edges after release,
    // before READY, and a full one of at least 17 cycles reaches it.
    int seed = 1871;

    function automatic realtime random_offset();
        return Guard + ($unsigned($random(seed)) % int'((HalfPeriod - 2 * Guard) * 1000)) / 1000.0;
    endfunction

    function automatic int random_range(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    task automatic random_cases();
        logic    level;
        realtime offset;
        int      cycles;

        for (int sequence_index = 0; sequence_index < Sequences; sequence_index++) begin
            level  = random_range(0, 1);
            offset = random_offset();
            if (random_range(0, 1)) begin
                pulse_pd(level, offset, random_range(100, 30000) / 1000.0);
            end else begin
                assert_pd(level, offset);
                wait_cycles(random_range(1, 6));
                release_pd(random_range(0, 1), random_offset());
            end

            if (random_range(0, 1)) begin
                wait_cycles(random_range(17, 24));
                expected_main++;
            end else begin
                wait_cycles(random_range(1, 15));
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset from time zero
    // ------------------------------------------------------------------------
    // PD is high from time zero in every case. The first case sets it with an
    // event at time zero, the others by declaration, as d_cosim applies its
    // inputs. REFCLK has not started yet: low, undriven, or unknown.
    logic free_clock    = 1'b0;
    logic clock_started = 1'b0;
    logic pd_event;
    logic pd_low        = 1'b1;
    logic pd_undriven   = 1'b1;
    logic pd_unknown    = 1'b1;

    always #HalfPeriod free_clock = ~free_clock;

    wire refclk_low      = clock_started ? free_clock : 1'b0;
    wire refclk_undriven = clock_started ? free_clock : 1'bz;
    wire refclk_unknown  = clock_started ? free_clock : 1'bx;

    initial pd_event = 1'b1;

    sequencer_check #(.Name("reset_running")) reset_running_check (.pd(pd_event),    .refclk(free_clock));
    sequencer_check #(.Name("reset_low"))     reset_low_check     (.pd(pd_low),      .refclk(refclk_low));
    sequencer_check #(.Name("reset_undriven")) reset_undriven_check (.pd(pd_undriven), .refclk(refclk_undriven));
    sequencer_check #(.Name("reset_unknown")) reset_unknown_check (.pd(pd_unknown),  .refclk(refclk_unknown));

    task automatic reset_cases();
        #(10 * HalfPeriod + 4.0);
        clock_started = 1'b1;
        #(10 * HalfPeriod);
        pd_event    = 1'b0;
        #(HalfPeriod);
        pd_low      = 1'b0;
        #(HalfPeriod);
        pd_undriven = 1'b0;
        #(HalfPeriod);
        pd_unknown  = 1'b0;
        #(2 * Run * HalfPeriod);
        {pd_event, pd_low, pd_undriven, pd_unknown} = 4'b1111;
        #(4 * HalfPeriod);
    endtask

    // ------------------------------------------------------------------------
    // Run and count
    // ------------------------------------------------------------------------
    int failures = 0;
    int unknown_outputs = 0;

    task automatic close_bench();
        failures += main_check.failures
                  + reset_running_check.failures + reset_low_check.failures
                  + reset_undriven_check.failures + reset_unknown_check.failures;
        failures += main_check.closing_failures(expected_main)
                  + reset_running_check.closing_failures(1) + reset_low_check.closing_failures(1)
                  + reset_undriven_check.closing_failures(1) + reset_unknown_check.closing_failures(1);

        unknown_outputs = main_check.unknowns
                        + reset_running_check.unknowns + reset_low_check.unknowns
                        + reset_undriven_check.unknowns + reset_unknown_check.unknowns;

        $display("main: %0d comparisons, %0d full sequences", main_check.compares, expected_main);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    initial begin
        fork
            begin
                release_cases();
                glitch_cases();
                count_cases();
                clock_cases();
                random_cases();
            end
            reset_cases();
        join

        // let the last comparisons settle
        #1;
        close_bench();
    end

    initial begin
        #Watchdog;
        $display("bench: stimulus still running at %.0f ns", $realtime);
        failures++;
        close_bench();
    end

endmodule
