// Slicer offset calibration

module rowlock_calibration #(
    parameter int SETTLE_WORDS = 4,
    parameter int DECISIONS    = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,
    output logic        cal,
    output logic        passed,
    output logic        missed,
    output logic [3:0]  trim_d0,
    output logic [3:0]  trim_d1,
    output logic [3:0]  trim_e0,
    output logic [3:0]  trim_e1,
    output logic [3:0]  trim_end
);

    // Each slicer decides 8 times a word
    localparam int COUNT_WORDS = DECISIONS / 8;
    localparam int LAST_SLOT   = SETTLE_WORDS + COUNT_WORDS - 1;
    localparam int SLOT_BITS   = $clog2(LAST_SLOT + 1);
    localparam int COUNT_BITS  = $clog2(DECISIONS + 1);

    localparam logic [3:0] CODE_FIRST = 4'b1000;
    localparam logic [3:0] CODE_LAST  = 4'b0111;

    logic [SLOT_BITS-1:0]       slot;
    logic [3:0]                 code;
    logic [3:0]                 found;
    logic [3:0]                 crossed;
    logic [31:0]                decisions;
    logic [4*COUNT_BITS-1:0]    count;
    logic [4*COUNT_BITS-1:0]    total;
    logic [15:0]                trim;

    // Split the words by slicer (d0, d1, e0, e1)
    // The demultiplexer retimes d1 and e1 on clk_db, half a period before d0
    // and e0 are retimed on clk_d, so bit 0 of each word, the oldest, is a
    // d1 or e1 decision and the odd bits come from d0 and e0.
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            decisions[i]      = data_word[2 * i + 1];
            decisions[8 + i]  = data_word[2 * i];
            decisions[16 + i] = edge_word[2 * i + 1];
            decisions[24 + i] = edge_word[2 * i];
        end
    end

    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [3:0] sum;
        sum = '0;
        for (int i = 0; i < 8; i++)
            sum = sum + 4'(bits[i]);
        return sum;
    endfunction

    // Count ones, this word included
    always_comb begin
        for (int s = 0; s < 4; s++) begin
            total[COUNT_BITS * s +: COUNT_BITS] = count[COUNT_BITS * s +: COUNT_BITS]
                                                  + COUNT_BITS'(ones(decisions[8 * s +: 8]));
            crossed[s] = total[COUNT_BITS * s +: COUNT_BITS] > COUNT_BITS'(DECISIONS / 2);
        end
    end

    // Sweep every slicer from -8 upward and keep its first code past half.
    // The sweep ends after code +7, within 16 x (SETTLE_WORDS + COUNT_WORDS)
    // words, so a slicer that never passes half sets missed there, long
    // before the calibration time-out of 16,384 words.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal    <= 1'b0;
            passed <= 1'b0;
            missed <= 1'b0;
            slot   <= '0;
            code   <= '0;
            found  <= '0;
            count  <= '0;
            trim   <= '0;
        end else if (start) begin
            cal    <= 1'b1;
            passed <= 1'b0;
            missed <= 1'b0;
            slot   <= '0;
            code   <= CODE_FIRST;
            found  <= '0;
            count  <= '0;
            trim   <= {4{CODE_FIRST}};
        end else if (abort) begin
            cal <= 1'b0;
        end else if (cal) begin
            if (slot < SLOT_BITS'(SETTLE_WORDS)) begin
                slot <= slot + 1'b1;
            end else if (slot < SLOT_BITS'(LAST_SLOT)) begin
                slot  <= slot + 1'b1;
                count <= total;
            end else begin
                slot  <= '0;
                count <= '0;
                found <= found | crossed;
                if ((found | crossed) == 4'b1111) begin
                    cal    <= 1'b0;
                    passed <= 1'b1;
                end else if (code == CODE_LAST) begin
                    cal    <= 1'b0;
                    missed <= 1'b1;
                end else begin
                    code <= code + 1'b1;
                    for (int s = 0; s < 4; s++)
                        if (!(found[s] || crossed[s]))
                            trim[4 * s +: 4] <= code + 1'b1;
                end
            end
        end
    end

    assign trim_d0 = trim[3:0];
    assign trim_d1 = trim[7:4];
    assign trim_e0 = trim[11:8];
    assign trim_e1 = trim[15:12];

    // Flag codes left at either end of the range once the sweep is over
    always_comb begin
        for (int s = 0; s < 4; s++)
            trim_end[s] = !cal && (passed || missed)
                          && (trim[4 * s +: 4] == CODE_FIRST || trim[4 * s +: 4] == CODE_LAST);
    end

endmodule
