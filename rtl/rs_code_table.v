// rs_idac8 code table
`timescale 1ns / 1ps

module rs_code_table (
    input  wire        clk,
    input  wire        load,
    output wire [14:0] sel
);
    // Size the memories
    // Words are 16 bits wide so that bit 15, which no table word and no code
    // sets, marks a word that the file did not fill.
    localparam WORDS = 1024;
    localparam STEPS = 256;
    localparam [15:0] EMPTY = 16'hffff;

    reg [15:0] table_words [0:WORDS-1];
    reg [15:0] sequence_words [0:STEPS-1];
    reg [7:0] step;
    integer index;

    // Start with every component off until the first load
    initial begin
        for (index = 0; index < WORDS; index = index + 1)
            table_words[index] = 16'd0;
        for (index = 0; index < STEPS; index = index + 1)
            sequence_words[index] = 16'd0;
        step = 8'd0;
    end

    // Read both files and check that they are whole
    // Every word is marked empty before the read, so a missing file or a
    // short table stops the simulation instead of leaving the last table in
    // place. The fill must come before $readmemh, so it is blocking.
    /* verilator lint_off BLKSEQ */
    always @(posedge load) begin
        for (index = 0; index < WORDS; index = index + 1)
            table_words[index] = EMPTY;
        for (index = 0; index < STEPS; index = index + 1)
            sequence_words[index] = EMPTY;
        $readmemh("lin_table.hex", table_words);
        $readmemh("lin_sequence.hex", sequence_words);
        for (index = 0; index < WORDS; index = index + 1)
            if (table_words[index][15])
                $fatal(1, "rs_code_table: lin_table.hex leaves word %0d unset", index);
        if (sequence_words[0][15])
            $fatal(1, "rs_code_table: lin_sequence.hex names no code");
        for (index = 0; index < STEPS; index = index + 1)
            if (!sequence_words[index][15] && sequence_words[index] >= WORDS)
                $fatal(1, "rs_code_table: lin_sequence.hex names code %0d", sequence_words[index]);
    end
    /* verilator lint_on BLKSEQ */

    // Step through the sequence on the clock, back to its start on LOAD
    // The last code of the sequence holds once it is reached.
    always @(posedge clk or posedge load) begin
        if (load)
            step <= 8'd0;
        else if (step != 8'hff && !sequence_words[step + 8'd1][15])
            step <= step + 8'd1;
    end

    // Drive the assembly of the current code
    reg [9:0] address;
    reg [14:0] assembly;
    always @(*) begin
        address = sequence_words[step][9:0];
        assembly = table_words[address][14:0];
    end
    assign sel = assembly;
endmodule
