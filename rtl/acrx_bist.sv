// acrx production self-test logic

module acrx_bist (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       rx_data,
    output logic       tx_data,
    output logic       locked,
    output logic       err_flag,
    output logic [7:0] err_count,
    output logic [7:0] checked
);

    localparam logic [6:0] SEED = 7'b1111111;
    localparam logic [4:0] LOCK_LAST = 5'd15;
    localparam logic [6:0] LOCK_TIMEOUT = 7'd64;
    localparam logic [2:0] ZERO_LAST = 3'd6;
    localparam logic [2:0] ZERO_FULL = 3'd7;
    localparam logic [7:0] WINDOW_LAST = 8'd126;
    localparam logic [7:0] WINDOW = 8'd127;

    logic [6:0] generator;
    logic       sample;
    logic       sample_valid;
    logic [6:0] history;
    logic [4:0] good_run;
    logic [2:0] zero_run;
    logic [6:0] cycles;
    logic       check_late;
    logic       error_late;
    logic       window_full;
    logic       check;

    logic predicted;
    logic mismatch;
    logic zero_error;
    logic bit_error;
    logic history_live;

    // Generate PRBS7, x^7 + x^6 + 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            generator <= SEED;
        else if (test_en)
            generator <= {generator[5:0], generator[6] ^ generator[5]};
    end

    assign tx_data = generator[6];

    // Sample rx_data one cycle after launch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample <= 1'b0;
            sample_valid <= 1'b0;
        end else begin
            sample <= rx_data;
            sample_valid <= test_en;
        end
    end

    // Predict from the received history
    assign predicted = history[6] ^ history[5];
    assign mismatch = sample != predicted;
    assign history_live = |history;

    // Flag a seventh zero in a row, which this PRBS7 never sends, to catch a receiver stuck low
    assign zero_error = !sample && zero_run >= ZERO_LAST;
    assign bit_error = mismatch || zero_error;

    // Shift the history and count zeros
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            zero_run <= '0;
        end else if (sample_valid) begin
            history <= {history[5:0], sample};
            if (sample)
                zero_run <= '0;
            else if (zero_run != ZERO_FULL)
                zero_run <= zero_run + 3'd1;
        end
    end

    // Lock after a run of good predictions from a non-zero history
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_run <= '0;
            locked <= 1'b0;
        end else if (sample_valid && !locked) begin
            if (bit_error || !history_live)
                good_run <= '0;
            else if (good_run == LOCK_LAST)
                locked <= 1'b1;
            else
                good_run <= good_run + 5'd1;
        end
    end

    // Count test cycles for the lock time-out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycles <= '0;
        else if (test_en && cycles != LOCK_TIMEOUT)
            cycles <= cycles + 7'd1;
    end

    // Check one PRBS7 period from lock, counting the check still in the register
    assign window_full = checked == WINDOW || (checked == WINDOW_LAST && check_late);
    assign check = sample_valid && locked && !window_full;

    // Register each check after lock, so the counters take a cycle of their own at the slow corner
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_late <= 1'b0;
            error_late <= 1'b0;
        end else begin
            check_late <= check;
            error_late <= check && bit_error;
        end
    end

    // Count errors and checked bits after lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            err_count <= '0;
        else if (error_late && err_count != 8'hff)
            err_count <= err_count + 8'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            checked <= '0;
        else if (check_late && checked != 8'hff)
            checked <= checked + 8'd1;
    end

    // Set the sticky flag on an error after lock or on a lock time-out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            err_flag <= 1'b0;
        else if (error_late || (cycles == LOCK_TIMEOUT && !locked))
            err_flag <= 1'b1;
    end

endmodule
