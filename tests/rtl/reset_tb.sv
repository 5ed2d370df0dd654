// Reset test of cyc_digital: output bits still unknown after reset, with the data inputs unknown during it.
module reset_tb;
    logic        clk = 1'b0, rst_n = 1'b0;
    logic        dout_a = 1'bx, dout_b = 1'bx, soc = 1'bx, cal_start = 1'bx;
    logic [15:0] trim_a = 16'd58328, trim_b = 16'd59489;
    logic [13:0] raw;
    logic [12:0] code;
    logic [15:0] ra_a, ra_b;
    logic        raw_valid, over_range, cal_done, cal, force_sel, force_val;

    cyc_digital dut (.*);

    always #125 clk = ~clk;

    logic [64:0] outputs;
    assign outputs = {raw, raw_valid, code, over_range, cal_done, ra_a, ra_b, cal, force_sel, force_val};

    integer unknown = 0;
    initial begin
        repeat (3) @(posedge clk);
        #30 rst_n = 1'b1;
        {dout_a, dout_b, soc, cal_start} = 4'b0;
        repeat (4) @(posedge clk);
        #30;
        for (int position = 0; position < $bits(outputs); position++)
            if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) unknown++;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
