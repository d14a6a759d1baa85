// Self-checking testbench for hs_block, run on the RTL or on a netlist with the cell views
`timescale 1ns/1ps

module hs_block_tb;
    localparam int INPUTS = 5;
    localparam int MOST_COMBINATIONS = 256;

    // The slowest path (a_h through hs_lsup_1 to y_h) is about 1 ns. Icarus applies the cell views'
    // specify delays only when it is run with -gspecify. SETTLE is real, so a test can wait less
    // than 1 ns.
    parameter realtime SETTLE = 20ns;

    logic [1:0] a_h;
    logic [1:0] b;
    logic       iso;
    wire  [1:0] y;
    wire  [1:0] y_h;

    logic [INPUTS-1:0] vectors[$];
    int checks;
    int failures;

    hs_block dut (.a_h(a_h), .b(b), .iso(iso), .y(y), .y_h(y_h));

    // Vector list
    task automatic read_list(input string path);
        int file;
        int number;
        string line;
        logic [INPUTS-1:0] vector;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "FAIL cannot open the vector list %s", path);
        while ($fgets(line, file)) begin
            number++;
            // Line end, LF or CR LF
            while (line.len() > 0 && (line[line.len() - 1] == 8'd10 || line[line.len() - 1] == 8'd13))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || (line.len() >= 2 && line.substr(0, 1) == "//"))
                continue;
            if (line.len() != INPUTS)
                $fatal(1, "FAIL %s:%0d: '%s' is not a vector of %0d bits", path, number, line, INPUTS);
            for (int bit_index = 0; bit_index < INPUTS; bit_index++) begin
                if (line[bit_index] != "0" && line[bit_index] != "1")
                    $fatal(1, "FAIL %s:%0d: '%s' is not a vector of %0d bits", path, number, line, INPUTS);
                vector[INPUTS - 1 - bit_index] = line[bit_index] == "1";
            end
            vectors.push_back(vector);
        end
        $fclose(file);
        if (vectors.size() == 0)
            $fatal(1, "FAIL the vector list %s holds no vector", path);
    endtask

    task automatic check(input string name, input logic expected, input logic got);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL vector iso=%b b=%b a_h=%b output %s expected %b got %b", iso, b, a_h, name, expected, got);
        end
    endtask

    initial begin
        string list;
        logic [1:0] y_expected;
        logic [1:0] y_h_expected;

        // Every combination is driven up to 8 inputs. A list given with +vectors=FILE replaces it,
        // one vector {iso, b, a_h} of 0 and 1 a line with // comment lines, and a wider block
        // must be given one.
        if ($value$plusargs("vectors=%s", list))
            read_list(list);
        else if (2 ** INPUTS <= MOST_COMBINATIONS)
            for (int combination = 0; combination < 2 ** INPUTS; combination++)
                vectors.push_back(combination);
        else
            $fatal(1, "FAIL %0d input combinations are too many to drive, give a list with +vectors=FILE", 2 ** INPUTS);

        foreach (vectors[index]) begin
            {iso, b, a_h} = vectors[index];
            #SETTLE;

            // Inverted core outputs, clamped low and high under iso
            y_expected = {~b[1], ~a_h[1]};
            y_h_expected = iso ? 2'b10 : {~b[0], ~a_h[0]};
            for (int bit_index = 0; bit_index < 2; bit_index++) begin
                check($sformatf("y[%0d]", bit_index), y_expected[bit_index], y[bit_index]);
                check($sformatf("y_h[%0d]", bit_index), y_h_expected[bit_index], y_h[bit_index]);
            end
        end

        if (failures > 0)
            $fatal(1, "FAIL hs_block: %0d of %0d output checks over %0d vectors", failures, checks, vectors.size());
        $display("PASS hs_block: %0d output checks over %0d vectors", checks, vectors.size());
        $finish;
    end
endmodule
