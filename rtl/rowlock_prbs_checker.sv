// PRBS7 checker

module rowlock_prbs_checker #(
    parameter int LOCK_WORDS = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data_word,
    input  logic        watch,
    input  logic        count_errors,
    input  logic        clear_errors,
    output logic        synced,
    output logic [15:0] error_count
);

    localparam int RUN_BITS = $clog2(LOCK_WORDS + 1);

    logic [6:0]          history;
    logic [22:0]         stream;
    logic [15:0]         errors;
    logic [4:0]          error_bits;
    logic                moving;
    logic                good;
    logic [RUN_BITS-1:0] run;
    logic [16:0]         error_sum;

    // Predict each bit from the received bits 6 and 7 before it
    assign stream = {data_word, history};

    always_comb begin
        for (int i = 0; i < 16; i++)
            errors[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
    end

    // An all-zero stream satisfies the recurrence, so a word counts toward
    // lock only when it also holds a transition. An all-one stream fails it.
    assign moving = (data_word != 16'h0000) && (data_word != 16'hffff);
    assign good   = (errors == 16'h0000) && moving;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            history <= '0;
        else
            history <= data_word[15:9];
    end

    // Count consecutive good words while watched
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            run <= '0;
        else if (!watch || !good)
            run <= '0;
        else if (run != RUN_BITS'(LOCK_WORDS))
            run <= run + 1'b1;
    end

    assign synced = run == RUN_BITS'(LOCK_WORDS);

    // Count errors while tracking, saturating
    always_comb begin
        error_bits = '0;
        for (int i = 0; i < 16; i++)
            error_bits = error_bits + 5'(errors[i]);
    end

    assign error_sum = {1'b0, error_count} + 17'(error_bits);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_count <= '0;
        else if (clear_errors)
            error_count <= '0;
        else if (count_errors)
            error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
    end

endmodule
