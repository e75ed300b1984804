// rs_code_table test bench
`timescale 1ns / 1ps

module tb_rs_code_table;
    reg clk = 1'b0;
    reg load = 1'b0;
    wire [14:0] sel;
    integer file;
    integer index;
    integer round;
    integer errors = 0;
    reg [1023:0] name;

    rs_code_table table_under_test (.clk(clk), .load(load), .sel(sel));

    // Write a table of 1024 words from a pattern, or fewer when cut
    task write_table;
        input integer pattern;
        input integer words;
        begin
            file = $fopen("lin_table.hex", "w");
            for (index = 0; index < words; index = index + 1)
                $fdisplay(file, "%04x", (index * pattern + 5) & 15'h7fff);
            $fclose(file);
        end
    endtask

    // Write a sequence of count codes from first, each named once
    task write_sequence;
        input integer first;
        input integer count;
        begin
            file = $fopen("lin_sequence.hex", "w");
            for (index = 0; index < count; index = index + 1)
                $fdisplay(file, "%04x", first + index);
            $fclose(file);
        end
    endtask

    // Pulse LOAD and step the clock
    task pulse_load;
        begin
            #5 load = 1'b1;
            #5 load = 1'b0;
            #5;
        end
    endtask

    task tick;
        begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
    endtask

    // Compare the output with a word
    task check_word;
        input [14:0] wanted;
        input integer at;
        begin
            if (sel !== wanted) begin
                $display("tb: code %0d gives %h, not %h", at, sel, wanted);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name))
            name = "read";

        // Read every address back, 256 at a time
        if (name == "read") begin
            write_table(37, 1024);
            for (round = 0; round < 4; round = round + 1) begin
                write_sequence(round * 256, 256);
                pulse_load;
                check_word((round * 256 * 37 + 5) & 15'h7fff, round * 256);
                for (index = 1; index < 256; index = index + 1) begin
                    tick;
                    check_word(((round * 256 + index) * 37 + 5) & 15'h7fff, round * 256 + index);
                end
            end
            $display("tb: read back 1024 codes with %0d errors", errors);
        end

        // Check that bit k of a word drives SEL[k]
        if (name == "order") begin
            file = $fopen("lin_table.hex", "w");
            for (index = 0; index < 1024; index = index + 1)
                $fdisplay(file, "%04x", index < 15 ? (1 << index) : 0);
            $fclose(file);
            write_sequence(0, 15);
            pulse_load;
            for (index = 0; index < 15; index = index + 1) begin
                if (index > 0)
                    tick;
                if (sel !== (15'd1 << index)) begin
                    $display("tb: word 1 << %0d gives %b", index, sel);
                    errors = errors + 1;
                end
            end
            $display("tb: bit order checked with %0d errors", errors);
        end

        // Re-read a changed table on a second LOAD edge
        if (name == "reload") begin
            write_table(3, 1024);
            write_sequence(10, 1);
            pulse_load;
            check_word(35, 10);
            write_table(7, 1024);
            pulse_load;
            check_word(75, 10);
            $display("tb: reload checked with %0d errors", errors);
        end

        // Load with no table, or a short one; the module must stop the run
        if (name == "missing") begin
            write_sequence(0, 4);
            pulse_load;
            $display("tb: the module read a missing table");
            errors = errors + 1;
        end
        if (name == "short") begin
            write_table(1, 1000);
            write_sequence(0, 4);
            pulse_load;
            $display("tb: the module read a short table");
            errors = errors + 1;
        end

        if (errors != 0)
            $fatal(1, "tb: %0d errors", errors);
        $finish;
    end
endmodule
