// ==============================================================================
// natif_model_tb.sv              Runs natif_model on parameter sets from files
// ==============================================================================

`timescale 1ns / 1fs

module natif_model_tb;

    localparam int COUNT = 21;

    string names [COUNT] = '{"cin_p", "cin_n", "cd_p", "cd_n", "cb_p", "cb_n", "cf1_p", "cf1_n",
                             "ca_p", "ca_n", "cf2_p", "cf2_n", "a0_1", "a0_2", "eps_1", "eps_2",
                             "fclk", "cs1_p", "cs1_n", "cs2_p", "cs2_n"};

    real sets [$];
    real u_phase1 [$];
    real u_phase2 [$];

    logic phase1 = 1'b0;
    logic phase2 = 1'b0;
    logic reset  = 1'b0;
    real  u = 0.0;
    real  x1;
    real  cin_p, cin_n, cd_p, cd_n, cb_p, cb_n, cf1_p, cf1_n;
    real  ca_p, ca_n, cf2_p, cf2_n, a0_1, a0_2, eps_1, eps_2, fclk;
    real  cs1_p, cs1_n, cs2_p, cs2_n;

    natif_model dut (
        .phase1, .phase2, .reset, .u,
        .cin_p, .cin_n, .cd_p, .cd_n, .cb_p, .cb_n, .cf1_p, .cf1_n,
        .ca_p, .ca_n, .cf2_p, .cf2_n, .a0_1, .a0_2, .eps_1, .eps_2,
        .cs1_p, .cs1_n, .cs2_p, .cs2_n,
        .x1
    );

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Sets are blocks of "name = value" lines separated by blank lines, and
    // every set must give every name exactly once.
    task automatic close_set(string path, int set, bit [COUNT-1:0] seen);
        for (int index = 0; index < COUNT; index++)
            if (!seen[index])
                $fatal(1, "%s: parameter set %0d has no %s", path, set, names[index]);
    endtask

    task automatic read_parameters(string path);
        int    file, line_number, count, index;
        bit    open_set;
        bit    [COUNT-1:0] seen;
        string line, word, name, rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the parameter file", path);

        open_set = 0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", word) < 1 || word.len() == 0) begin
                if (open_set)
                    close_set(path, sets.size() / COUNT - 1, seen);
                open_set = 0;
                continue;
            end
            if (word[0] == "#")
                continue;

            count = $sscanf(line, "%s = %f %s", name, value, rest);
            if (count != 2)
                $fatal(1, "%s:%0d: not a 'name = value' line: %s", path, line_number, line);
            index = -1;
            for (int position = 0; position < COUNT; position++)
                if (names[position] == name)
                    index = position;
            if (index < 0)
                $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);

            if (!open_set) begin
                for (int position = 0; position < COUNT; position++) begin
                    seen[position] = 0;
                    sets.push_back(0.0);
                end
                open_set = 1;
            end
            if (seen[index])
                $fatal(1, "%s:%0d: %s given twice in one set", path, line_number, name);
            seen[index] = 1;
            sets[sets.size() - COUNT + index] = value;
        end
        $fclose(file);

        if (open_set)
            close_set(path, sets.size() / COUNT - 1, seen);
        if (sets.size() == 0)
            $fatal(1, "%s: no parameter set", path);
    endtask

    task automatic apply(int set);
        int base = set * COUNT;
        cin_p = sets[base + 0];  cin_n = sets[base + 1];
        cd_p  = sets[base + 2];  cd_n  = sets[base + 3];
        cb_p  = sets[base + 4];  cb_n  = sets[base + 5];
        cf1_p = sets[base + 6];  cf1_n = sets[base + 7];
        ca_p  = sets[base + 8];  ca_n  = sets[base + 9];
        cf2_p = sets[base + 10]; cf2_n = sets[base + 11];
        a0_1  = sets[base + 12]; a0_2  = sets[base + 13];
        eps_1 = sets[base + 14]; eps_2 = sets[base + 15];
        fclk  = sets[base + 16];
        cs1_p = sets[base + 17]; cs1_n = sets[base + 18];
        cs2_p = sets[base + 19]; cs2_n = sets[base + 20];
        if (fclk <= 0.0)
            $fatal(1, "parameter set %0d: fclk must be positive", set);
    endtask

    // ------------------------------------------------------------------------
    // Input file
    // ------------------------------------------------------------------------

    task automatic read_input(string path);
        int    file, line_number;
        string line, word, rest;
        real   first, second;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the input file", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", word) < 1 || word.len() == 0 || word[0] == "#")
                continue;
            if ($sscanf(line, "%f %f %s", first, second, rest) != 2)
                $fatal(1, "%s:%0d: not a 'u_phase1 u_phase2' line: %s", path, line_number, line);
            u_phase1.push_back(first);
            u_phase2.push_back(second);
        end
        $fclose(file);

        if (u_phase1.size() == 0)
            $fatal(1, "%s: no input samples", path);
    endtask

    // ------------------------------------------------------------------------
    // Clock and run
    // ------------------------------------------------------------------------

    // One phase: input applied at its start, sampled when it falls
    task automatic phase(int number, real value, real half);
        real gap = half / 20.0;
        u = value;
        #(gap);
        if (number == 1) phase1 = 1'b1; else phase2 = 1'b1;
        #(half - 2.0 * gap);
        if (number == 1) phase1 = 1'b0; else phase2 = 1'b0;
        #(gap);
    endtask

    initial begin
        string parameter_path, input_path, output_path;
        int    output_file;
        real   half;

        if (!$value$plusargs("parameters=%s", parameter_path))
            $fatal(1, "no +parameters=FILE given");
        if (!$value$plusargs("input=%s", input_path))
            $fatal(1, "no +input=FILE given");
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "no +output=FILE given");

        read_parameters(parameter_path);
        read_input(input_path);
        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "%s: cannot write the output file", output_path);

        // x1[n] is written by the phase 1 that closes period n
        for (int set = 0; set < sets.size() / COUNT; set++) begin
            apply(set);
            half = 0.5e9 / fclk;
            reset = 1'b1;
            #(half) reset = 1'b0;
            $fdisplay(output_file, "set = %0d", set);
            for (int n = 0; n < u_phase1.size(); n++) begin
                phase(1, u_phase1[n], half);
                if (n > 0)
                    $fdisplay(output_file, "%.17g", x1);
                phase(2, u_phase2[n], half);
            end
            phase(1, 0.0, half);
            $fdisplay(output_file, "%.17g", x1);
        end

        $fclose(output_file);
        $finish;
    end

endmodule
