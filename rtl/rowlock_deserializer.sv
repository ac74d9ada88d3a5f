// Word 1:2 stage

module rowlock_deserializer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  dword,
    input  logic [7:0]  eword,
    output logic [7:0]  data_low,
    output logic [7:0]  edge_low,
    output logic [15:0] data_word,
    output logic [15:0] edge_word
);

    // Capture the older half on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_low <= '0;
            edge_low <= '0;
        end else begin
            data_low <= dword;
            edge_low <= eword;
        end
    end

    // Complete the word with the newer half on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_word <= '0;
            edge_word <= '0;
        end else begin
            data_word <= {dword, data_low};
            edge_word <= {eword, edge_low};
        end
    end

endmodule
