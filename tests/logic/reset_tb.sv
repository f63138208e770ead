`timescale 1ns / 1ps

module reset_tb;

    logic              clk, rst_n, start, sample_valid, envelope, load;
    logic [1:0]        paths;
    logic [20:0]       sample_count;
    logic [12:0]       settle_count;
    logic signed [11:0] sample_i, sample_q;
    logic [4:0]        load_i, load_q;
    logic [4:0]        trim_i, trim_q;
    logic              busy, done;

    trim_search dut (.*);

    logic [11:0] outputs, unknown;

    assign outputs = {trim_i, trim_q, busy, done};

    // every output bit that has been X or Z once
    task automatic look();
        for (int k = 0; k < $bits(outputs); k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                unknown[k] = 1'b1;
    endtask

    task automatic unknown_data();
        {paths, sample_count, settle_count, sample_valid, envelope, sample_i, sample_q, load_i, load_q} = 'x;
    endtask

    task automatic random_data();
        paths = $urandom;
        sample_count = $urandom_range(1, 8);
        settle_count = $urandom_range(0, 4);
        sample_valid = $urandom;
        envelope = $urandom;
        sample_i = $urandom;
        sample_q = $urandom;
        load_i = $urandom;
        load_q = $urandom;
    endtask

    task automatic clock(input int cycles);
        repeat (cycles) begin
            #4 clk = 1'b0;
            look();
            #4 clk = 1'b1;
            look();
        end
    endtask

    initial begin
        unknown = '0;

        // reset asserted with every input unknown, the clock too
        {clk, rst_n, start, load} = 'x;
        unknown_data();
        #5 rst_n = 1'b0;
        #1 look();

        // clocked in reset with unknown, then random inputs
        clock(4);
        {start, load} = 'x;
        clock(4);
        random_data();
        start = $urandom;
        load = $urandom;
        clock(4);

        // released with start and load low and the data unknown
        start = 1'b0;
        load = 1'b0;
        unknown_data();
        #3 rst_n = 1'b1;
        clock(16);

        // random inputs, with starts and loads among them
        repeat (400) begin
            random_data();
            start = ($urandom_range(0, 15) == 0);
            load = ($urandom_range(0, 63) == 0);
            clock(1);
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
