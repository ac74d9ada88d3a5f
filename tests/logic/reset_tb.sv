// rowlock_logic reset test

`timescale 1ps / 1ps

module rowlock_reset_tb;

    localparam int HALF_PERIOD = 1000;
    localparam int OUTPUT_BITS = 16 + 16 + 16 + 1 + 4 * 4 + 6 + 6 + 3 + 5 + 4;

    logic        clk_word;
    logic        rst_n;
    logic [7:0]  dword;
    logic [7:0]  eword;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;

    wire  [15:0] rx_word;
    wire  [15:0] pattern;
    wire  [15:0] reg_rdata;
    wire         cal;
    wire  [3:0]  trim_d0;
    wire  [3:0]  trim_d1;
    wire  [3:0]  trim_e0;
    wire  [3:0]  trim_e1;
    wire  [5:0]  pid;
    wire  [5:0]  pie;
    wire  [2:0]  state;
    wire         cal_done;
    wire         cal_timeout;
    wire         data_timeout;
    wire         lock_timeout;
    wire         locked;
    wire  [3:0]  trim_end;

    rowlock_logic dut (
        .clk_word     (clk_word),
        .rst_n        (rst_n),
        .dword        (dword),
        .eword        (eword),
        .rx_word      (rx_word),
        .pattern      (pattern),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .cal          (cal),
        .trim_d0      (trim_d0),
        .trim_d1      (trim_d1),
        .trim_e0      (trim_e0),
        .trim_e1      (trim_e1),
        .pid          (pid),
        .pie          (pie),
        .state        (state),
        .cal_done     (cal_done),
        .cal_timeout  (cal_timeout),
        .data_timeout (data_timeout),
        .lock_timeout (lock_timeout),
        .locked       (locked),
        .trim_end     (trim_end)
    );

    wire [OUTPUT_BITS-1:0] outputs = {rx_word, pattern, reg_rdata, cal, trim_d0, trim_d1, trim_e0, trim_e1,
                                      pid, pie, state, cal_done, cal_timeout, data_timeout, lock_timeout,
                                      locked, trim_end};

    logic [OUTPUT_BITS-1:0] unknown;
    int checks;
    int seed;

    // Mark every output bit that is X or Z now
    task automatic check_outputs();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
        checks++;
    endtask

    task automatic half_cycle();
        #HALF_PERIOD clk_word = ~clk_word;
        #1 check_outputs();
    endtask

    int count;

    initial begin
        unknown = '0;
        checks = 0;
        seed = 1;

        // Hold every input unknown
        clk_word  = 1'bx;
        rst_n     = 1'bx;
        dword     = 'x;
        eword     = 'x;
        reg_addr  = 'x;
        reg_wdata = 'x;
        reg_we    = 1'bx;
        #5000;
        $display("inputs unknown, applying reset");

        // Assert reset with no clock
        rst_n = 1'b0;
        #100 check_outputs();

        // Start the clock with the other inputs still unknown
        clk_word = 1'b1;
        repeat (8) half_cycle();

        // Drive known inputs and release reset
        dword     = 8'h00;
        eword     = 8'h00;
        reg_addr  = 4'h0;
        reg_wdata = 16'h0000;
        reg_we    = 1'b0;
        repeat (4) half_cycle();
        rst_n = 1'b1;
        $display("reset released");
        repeat (16) half_cycle();

        // Start the sequencer and run calibration on random words
        reg_we    = 1'b1;
        reg_wdata = 16'h0001;
        repeat (2) half_cycle();
        reg_we = 1'b0;
        for (int word = 0; word < 400; word++) begin
            dword    = $random(seed);
            eword    = $random(seed);
            reg_addr = word % 8;
            repeat (2) half_cycle();
        end
        $display("ran 400 words after reset, state %0d, %0d checks of %0d output bits", state, checks,
                 OUTPUT_BITS);

        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            count += unknown[i];
        if (count != 0)
            $display("unknown output bits (0 is trim_end[0]): %b", unknown);
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
