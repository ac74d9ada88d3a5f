// Bang-bang phase detector

module rowlock_phase_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  data_low,
    input  logic [7:0]  edge_low,
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,
    output logic        up,
    output logic        down
);

    logic [16:0] lead_low;
    logic [16:0] lead_high;
    logic [16:0] ahead;
    logic [16:0] behind;
    logic [16:0] ahead_q;
    logic [16:0] behind_q;

    // Sum the votes of 8 edges as a one-hot code with bit 8 + sum set. Each
    // level is an AND-OR with no carry chain, which keeps the half-word
    // paths short.
    function automatic logic [16:0] convolve(input logic [16:0] first, input logic [16:0] second, input int width);
        logic [16:0] sum;
        sum = '0;
        for (int i = 0; i < width; i++)
            sum = sum | ({17{first[i]}} & (second << i));
        return sum;
    endfunction

    function automatic logic [16:0] lead(input logic [8:0] data, input logic [7:0] edges);
        logic [16:0] level [8];
        logic        transition;
        logic        early;
        for (int i = 0; i < 8; i++) begin
            transition = data[i] ^ data[i + 1];
            early      = transition && edges[i] == data[i];
            level[i]   = {14'd0, early, !transition, transition && !early};
        end
        return convolve(convolve(convolve(level[0], level[1], 3), convolve(level[2], level[3], 3), 5),
                        convolve(convolve(level[4], level[5], 3), convolve(level[6], level[7], 3), 5), 9);
    endfunction

    // Edges 0 to 7 need the older half and bit 15 of the word before, which
    // data_word still holds until the rising edge, so they are summed in
    // the half word before it.
    assign lead_low = lead({data_low, data_word[15]}, {edge_low[6:0], edge_word[15]});

    // Turn the older sum into the thresholds that the newer one must pass
    always_comb begin
        for (int s = 0; s < 17; s++) begin
            ahead[s]  = |(lead_low & (17'h1ffff << (17 - s)));
            behind[s] = |(lead_low & (17'h1ffff >> (s + 1)));
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ahead_q  <= '0;
            behind_q <= '0;
        end else begin
            ahead_q  <= ahead;
            behind_q <= behind;
        end
    end

    // Sum edges 8 to 15 of the completed word and take the majority of all 16
    assign lead_high = lead(data_word[15:7], edge_word[14:7]);
    assign up        = |(lead_high & ahead_q);
    assign down      = |(lead_high & behind_q);

endmodule
