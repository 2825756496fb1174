// ============================================================================
// herpipe_correct_tb.sv  -  self-checking bench of the correction logic
// ============================================================================

`timescale 1ns / 1ps

module herpipe_correct_tb;

    localparam real    PERIOD       = 1000.0 / 15.0;
    localparam real    DECIDE       = 1.5;
    localparam real    HOLD_FAST    = 2.3;
    localparam real    HOLD_SLOW    = 4.0;
    localparam integer RESET_CYCLES = 4;
    localparam integer LATENCY      = 3;
    localparam integer MAX_VECTORS  = 4096;
    localparam integer SHOWN        = 10;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       b1hi = 1'b0, b1lo = 1'b0;
    logic       b2hi = 1'b0, b2lo = 1'b0;
    logic       b3hi = 1'b0, b3lo = 1'b0;
    logic       b4hi = 1'b0, b4lo = 1'b0;
    logic       fhi = 1'b0, fmid = 1'b0, flo = 1'b0;
    logic [5:0] code;
    logic       valid;

    herpipe_correct dut (.*);

    // ------------------------------------------------------------------------
    // vectors
    // ------------------------------------------------------------------------

    logic [10:0] raw [0:MAX_VECTORS-1];
    logic [5:0]  expected [0:MAX_VECTORS-1];
    integer      count = 0;

    initial begin : read_vectors
        string  path, line, rest;
        integer handle, fields, number;
        integer value [0:11];

        if (!$value$plusargs("vectors=%s", path))
            path = "tests/cases/logic_vectors.txt";
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "%s: cannot open", path);

        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            if (line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %s",
                             value[0], value[1], value[2], value[3], value[4], value[5],
                             value[6], value[7], value[8], value[9], value[10], value[11],
                             rest);
            if (fields != 12)
                $fatal(1, "%s:%0d: unreadable line", path, number);
            for (int column = 0; column < 11; column++)
                if (value[column] !== 0 && value[column] !== 1)
                    $fatal(1, "%s:%0d: column %0d is not 0 or 1", path, number, column + 1);
            if ($isunknown(value[11]) || value[11] < 0 || value[11] > 63)
                $fatal(1, "%s:%0d: code out of range", path, number);
            if (count == MAX_VECTORS)
                $fatal(1, "%s: more than %0d vectors", path, MAX_VECTORS);

            for (int column = 0; column < 11; column++)
                raw[count][10 - column] = value[column][0];
            expected[count] = value[11][5:0];
            count++;
        end
        $fclose(handle);
        if (count == 0)
            $fatal(1, "%s: no vectors", path);
    end

    // raw bits of stage-1 sample n; vector 0 is the first sample captured
    // after reset, and the vectors repeat on either side
    function automatic logic [10:0] sample_bits(integer n);
        integer index;
        index = (n - RESET_CYCLES) % count;
        if (index < 0)
            index += count;
        return raw[index];
    endfunction

    // ------------------------------------------------------------------------
    // clock and reset
    // ------------------------------------------------------------------------

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        rst_n <= 1'b1;
    end

    // ------------------------------------------------------------------------
    // comparators
    // ------------------------------------------------------------------------
    // Bits are 0 until each comparator decides, hold their decision past the
    // capture edge, then return to 0. Stage 1 takes sample n at fall n, and
    // rise n + 1 follows it.

    // latch1: stages 1 and 3 and the flash, clk low, captured on clk rising
    initial begin : latch1_group
        integer sample, seed;
        logic [10:0] first, third, flash;

        sample = 0;
        seed = 1;
        forever begin
            @(negedge clk);
            first = sample_bits(sample);
            third = sample_bits(sample - 1);
            flash = sample_bits(sample - 2);
            #(DECIDE);
            {b1hi, b1lo} = first[10:9];
            {b3hi, b3lo} = third[6:5];
            {fhi, fmid, flo} = flash[2:0];

            @(posedge clk);
            #(HOLD_FAST + (HOLD_SLOW - HOLD_FAST) * ($random(seed) & 255) / 255.0);
            {b1hi, b1lo, b3hi, b3lo, fhi, fmid, flo} = '0;
            sample++;
        end
    end

    // latch2: stages 2 and 4, clk high, captured on clk falling
    initial begin : latch2_group
        integer sample, seed;
        logic [10:0] second, fourth;

        sample = 0;
        seed = 2;
        forever begin
            @(posedge clk);
            second = sample_bits(sample);
            fourth = sample_bits(sample - 1);
            #(DECIDE);
            {b2hi, b2lo} = second[8:7];
            {b4hi, b4lo} = fourth[4:3];

            @(negedge clk);
            #(HOLD_FAST + (HOLD_SLOW - HOLD_FAST) * ($random(seed) & 255) / 255.0);
            {b2hi, b2lo, b4hi, b4lo} = '0;
            sample++;
        end
    end

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------
    // The code of sample n leaves at rise n + 1 + LATENCY; valid must be low
    // before the first code after reset and high from it on.

    integer rises = 0;
    integer checked = 0;
    integer failures = 0;

    always @(posedge clk) begin : check
        integer index;

        rises++;
        #(PERIOD / 4);
        index = rises - 1 - LATENCY - RESET_CYCLES;
        if (index < 0) begin
            if (valid !== 1'b0) begin
                failures++;
                if (failures <= SHOWN)
                    $display("rise %0d: valid %b before the first code", rises, valid);
            end
        end else if (index < count) begin
            checked++;
            if (valid !== 1'b1 || code !== expected[index]) begin
                failures++;
                if (failures <= SHOWN)
                    $display("rise %0d: vector %0d gives code %0d valid %b, expected %0d",
                             rises, index, code, valid, expected[index]);
            end
        end else begin
            if (checked == 0)
                $fatal(1, "no code was checked");
            $display("checked %0d codes", checked);
            $display("failures = %0d", failures);
            $finish;
        end
    end

endmodule
