// acrx_bist self-checking testbench

`timescale 1ns / 1ps

module tb_acrx_bist;

    localparam real PERIOD = 1.6;
    localparam int PRBS_BITS = 127;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       rx_data;
    logic       tx_data;
    logic       locked;
    logic       err_flag;
    logic [7:0] err_count;
    logic [7:0] checked;

    int failures = 0;
    int unknown_outputs = 0;
    int good_checks;
    int lock_cycle;

    acrx_bist dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Receiver channel
    typedef enum {LOOPBACK, STUCK_LOW, STUCK_HIGH, INVERTED} channel_t;
    channel_t channel = LOOPBACK;
    real      latency = 1.0;
    logic     echo = 1'b0;
    logic     flip = 1'b0;

    always @(tx_data) echo <= #(latency) tx_data;

    always_comb begin
        case (channel)
            STUCK_LOW:  rx_data = 1'b0;
            STUCK_HIGH: rx_data = 1'b1;
            INVERTED:   rx_data = ~echo;
            default:    rx_data = echo ^ flip;
        endcase
    end

    // Reference model of the generator and checker
    bit     model_sequence[$];
    bit     model_received[$];
    bit     model_sample;
    bit     model_sample_valid;
    int     model_good;
    int     model_cycles;
    bit     model_locked;
    bit     model_flag;
    int     model_errors;
    int     model_checked;
    int     model_issued;
    int     enabled_cycles;
    bit     model_check_late;
    bit     model_error_late;

    bit     sent[$];

    // The list runs seven bits ahead of the generator output
    function automatic bit model_tx();
        return model_sequence[model_sequence.size() - 7];
    endfunction

    // Extend the expected PRBS7 stream, seeded with seven ones
    function automatic void model_advance();
        int n = model_sequence.size();
        if (n < 7)
            model_sequence.push_back(1'b1);
        else
            model_sequence.push_back(model_sequence[n - 7] ^ model_sequence[n - 6]);
    endfunction

    function automatic int trailing_zeros();
        int run = 0;
        for (int i = model_received.size() - 1; i >= 0 && !model_received[i]; i--)
            run++;
        return run;
    endfunction

    function automatic bit history_bit(int age);
        int index = model_received.size() - age;
        return index >= 0 ? model_received[index] : 1'b0;
    endfunction

    task automatic model_reset();
        model_sequence = {};
        model_received = {};
        repeat (7) model_sequence.push_back(1'b1);
        model_sample = 1'b0;
        model_sample_valid = 1'b0;
        model_good = 0;
        model_cycles = 0;
        model_locked = 1'b0;
        model_flag = 1'b0;
        model_errors = 0;
        model_checked = 0;
        model_issued = 0;
        model_check_late = 1'b0;
        model_error_late = 1'b0;
    endtask

    task automatic model_clock(bit enable, bit received);
        bit predicted, error, live, timeout;

        // The time-out sees the lock state before this edge
        timeout = model_cycles == 64 && !model_locked;

        // Counters follow the checker by one cycle
        if (model_check_late && model_checked < 255)
            model_checked++;
        if (model_error_late) begin
            model_flag = 1'b1;
            if (model_errors < 255)
                model_errors++;
        end
        model_check_late = 1'b0;
        model_error_late = 1'b0;

        if (model_sample_valid) begin
            predicted = history_bit(7) ^ history_bit(6);
            live = 1'b0;
            for (int age = 1; age <= 7; age++)
                live |= history_bit(age);
            error = model_sample != predicted || (!model_sample && trailing_zeros() >= 6);
            if (model_locked) begin
                if (model_issued < PRBS_BITS) begin
                    model_check_late = 1'b1;
                    model_error_late = error;
                    model_issued++;
                end
            end else if (error || !live) begin
                model_good = 0;
            end else if (++model_good == 16) begin
                model_locked = 1'b1;
            end
            model_received.push_back(model_sample);
        end
        if (timeout)
            model_flag = 1'b1;
        if (enable) begin
            if (model_cycles < 64)
                model_cycles++;
            model_advance();
        end
        model_sample = received;
        model_sample_valid = enable;
    endtask

    // The selftest figure, as the analog bench computes it
    function automatic int selftest_figure(int cycles_run);
        int figure = err_count;
        if (!locked)
            figure += cycles_run;
        if (checked < PRBS_BITS)
            figure += PRBS_BITS - checked;
        if (err_flag && err_count == 0)
            figure += 1;
        return figure;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // Step the model and compare every output after each edge
    always @(posedge clk) begin : compare
        bit enable, received;
        enable = test_en;
        received = rx_data;
        if (rst_n) begin
            model_clock(enable, received);
            if (enable) begin
                enabled_cycles++;
                sent.push_back(tx_data);
            end
            if (model_locked && lock_cycle < 0)
                lock_cycle = enabled_cycles;
        end
        #(PERIOD / 4);
        if (rst_n && (tx_data !== model_tx() || locked !== model_locked || err_flag !== model_flag
                      || err_count !== 8'(model_errors) || checked !== 8'(model_checked)))
            fail($sformatf("outputs tx %b locked %b flag %b count %0d checked %0d, model %b %b %b %0d %0d",
                           tx_data, locked, err_flag, err_count, checked, model_tx(), model_locked,
                           model_flag, model_errors, model_checked));
    end

    // Reset and check for unknown outputs
    task automatic reset_run(string name);
        $display("test %s", name);
        @(negedge clk);
        test_en = 1'b0;
        rst_n = 1'b0;
        flip = 1'b0;
        model_reset();
        enabled_cycles = 0;
        lock_cycle = -1;
        sent = {};
        #(PERIOD / 8);
        if ((^{tx_data, locked, err_flag, err_count, checked}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL unknown output after reset: tx %b locked %b flag %b count %b checked %b",
                     tx_data, locked, err_flag, err_count, checked);
        end
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
    endtask

    task automatic run_cycles(int cycles);
        test_en = 1'b1;
        repeat (cycles) @(negedge clk);
    endtask

    task automatic expect_pass(string name);
        int figure = selftest_figure(enabled_cycles);
        if (!locked || err_flag || err_count != 0 || checked != PRBS_BITS || figure != 0)
            fail($sformatf("%s: locked %b flag %b count %0d checked %0d figure %0d",
                           name, locked, err_flag, err_count, checked, figure));
    endtask

    task automatic expect_fail(string name);
        int figure = selftest_figure(enabled_cycles);
        if (!err_flag || figure == 0)
            fail($sformatf("%s: flag %b figure %0d after a bad receiver", name, err_flag, figure));
    endtask

    // Check the sent bits against the PRBS7 properties
    task automatic check_sequence();
        int zeros = 0, longest = 0, ones = 0;
        bit value;
        if (sent.size() < 2 * PRBS_BITS) begin
            fail($sformatf("only %0d bits sent", sent.size()));
            return;
        end
        for (int i = 0; i < PRBS_BITS; i++) begin
            value = sent[i];
            ones += value;
            zeros = value ? 0 : zeros + 1;
            longest = zeros > longest ? zeros : longest;
            if (sent[i + PRBS_BITS] != value)
                fail($sformatf("PRBS7 period is not 127 at bit %0d", i));
        end
        if (ones != 64 || longest != 6)
            fail($sformatf("PRBS7 has %0d ones and a zero run of %0d", ones, longest));
    endtask

    initial begin
        // Reset holds every output and parks tx_data
        reset_run("reset");
        repeat (20) begin
            @(negedge clk);
            if (tx_data !== 1'b1)
                fail("tx_data toggles while test_en is low");
        end

        // Lock within one cycle of latency
        reset_run("loopback");
        run_cycles(2 * PRBS_BITS + 8);
        expect_pass("loopback");
        check_sequence();

        // Lock with three cycles of latency
        reset_run("loopback with latency");
        latency = 1.0 + 2 * PERIOD;
        run_cycles(64 + PRBS_BITS + 8);
        expect_pass("loopback with latency");
        latency = 1.0;

        // One flipped bit counts three errors
        reset_run("single error");
        run_cycles(60);
        flip = 1'b1;
        @(negedge clk);
        flip = 1'b0;
        run_cycles(PRBS_BITS);
        if (err_count != 3 || !err_flag)
            fail($sformatf("single error: count %0d flag %b", err_count, err_flag));
        expect_fail("single error");

        // Receiver faults
        reset_run("stuck at 0");
        channel = STUCK_LOW;
        run_cycles(200);
        expect_fail("stuck at 0");

        reset_run("stuck at 1");
        channel = STUCK_HIGH;
        run_cycles(200);
        expect_fail("stuck at 1");

        reset_run("inverted");
        channel = INVERTED;
        run_cycles(200);
        expect_fail("inverted");

        // Stuck low after lock fails nearly every bit left in the window, and checking stops after it
        reset_run("stuck at 0 after lock");
        channel = LOOPBACK;
        run_cycles(60);
        good_checks = checked;
        channel = STUCK_LOW;
        run_cycles(300);
        if (checked != PRBS_BITS || err_count + good_checks + 8 < PRBS_BITS || err_count + good_checks > PRBS_BITS)
            fail($sformatf("stuck at 0 after lock: count %0d checked %0d, %0d good before", err_count, checked,
                           good_checks));
        expect_fail("stuck at 0 after lock");

        // A die that powers up low reads the seed's ones as zeros and locks late, and must still pass
        reset_run("late lock");
        channel = STUCK_LOW;
        run_cycles(8);
        channel = LOOPBACK;
        run_cycles(64 + PRBS_BITS + 8);
        expect_pass("late lock");

        // Lock a few cycles inside the time-out still passes
        reset_run("lock near the time-out");
        channel = STUCK_HIGH;
        run_cycles(36);
        channel = LOOPBACK;
        run_cycles(64 + PRBS_BITS + 8);
        if (lock_cycle < 56 || lock_cycle >= 64)
            fail($sformatf("lock near the time-out: locked at cycle %0d", lock_cycle));
        expect_pass("lock near the time-out");

        // A lock after the time-out still fails
        reset_run("lock after the time-out");
        channel = STUCK_HIGH;
        run_cycles(80);
        channel = LOOPBACK;
        run_cycles(PRBS_BITS + 40);
        if (!locked || err_count != 0)
            fail($sformatf("lock after the time-out: locked %b count %0d", locked, err_count));
        expect_fail("lock after the time-out");

        // Too few bits after lock fail
        reset_run("short run");
        channel = LOOPBACK;
        run_cycles(40);
        if (!locked || err_flag || selftest_figure(enabled_cycles) == 0)
            fail($sformatf("short run: locked %b flag %b figure %0d", locked, err_flag,
                           selftest_figure(enabled_cycles)));

        $display("summary failures %0d unknown_outputs %0d", failures, unknown_outputs);
        $finish;
    end

endmodule
