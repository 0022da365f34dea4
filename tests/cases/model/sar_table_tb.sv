// ==========================================================================
// sar_table_tb.sv
// cal_sar against a comparator given as a table
// ==========================================================================

`timescale 1ns / 1ps

module sar_table_tb;

    logic        clk = 0, rstn = 0;
    logic        decisions [0:255];
    logic [16:0] out_vec;
    logic [7:0]  code;
    integer      cases, index;
    string       name;

    assign code = {~out_vec[7], out_vec[6:0]};

    cal_sar dut (.in_vec({decisions[code], decisions[code], rstn, clk}), .out_vec(out_vec));

    always #10 clk = ~clk;

    initial begin
        if (!$value$plusargs("cases=%d", cases)) $fatal(1, "no +cases");
        for (index = 0; index < cases; index++) begin
            name = $sformatf("table_%0d.mem", index);
            $readmemb(name, decisions);
            rstn = 0;
            #37 rstn = 1;
            wait (out_vec[16] === 1'b1);
            #5 $display("code %0d = %0d", index, code);
        end
        $finish;
    end

endmodule
