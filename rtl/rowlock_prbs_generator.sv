// PRBS7 generator

module rowlock_prbs_generator (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] pattern
);

    logic [6:0]  history;
    logic [22:0] stream;

    // Run x^7 + x^6 + 1 for 16 bits past the last 7, oldest bit first
    function automatic logic [22:0] extend(input logic [6:0] last);
        logic [22:0] bits;
        bits = {16'd0, last};
        for (int i = 0; i < 16; i++)
            bits[i + 7] = bits[i] ^ bits[i + 1];
        return bits;
    endfunction

    assign stream = extend(history);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'h7f;
            pattern <= '0;
        end else begin
            history <= stream[22:16];
            pattern <= stream[22:7];
        end
    end

endmodule
