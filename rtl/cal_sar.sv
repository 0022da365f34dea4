// ==========================================================================
// cal_sar.sv
// Start-up offset search for the I and Q trim DACs
// ==========================================================================

`timescale 1ns / 1ps

module cal_sar (
    input  logic [3:0]  in_vec,
    output logic [16:0] out_vec
);

    localparam logic [7:0] MID = 8'b1000_0000;

    logic       clk, rstn, comp_i, comp_q;
    logic [1:0] rstn_sync;
    logic       search_rstn;
    logic [7:0] code_i, code_q;
    logic [7:0] trial;
    logic       strobe;
    logic       done;

    assign {comp_q, comp_i, rstn, clk} = in_vec;

    // MSBs leave inverted and are inverted back at the DAC drivers, so an
    // all-zero output word, as at power-up before the first evaluation, is
    // mid-scale like the reset code.
    assign out_vec = {done, ~code_q[7], code_q[6:0], ~code_i[7], code_i[6:0]};

    // reset synchroniser
    // RSTN is asynchronous to CALCLK. It clears the search at once, but the
    // search leaves reset only on the second CALCLK edge after RSTN rises, so
    // its first edge comes a whole cycle after a clean release.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) rstn_sync <= 2'b00;
        else       rstn_sync <= {rstn_sync[0], 1'b1};
    end

    assign search_rstn = rstn_sync[1];

    // search
    // The trial bit is applied at one rising edge; the comparator is strobed
    // at the falling edge of the next cycle, so its decision is taken at the
    // rising edge after that.
    always_ff @(posedge clk or negedge search_rstn) begin
        if (!search_rstn) begin
            code_i <= MID;
            code_q <= MID;
            trial  <= MID;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else if (!done) begin
            strobe <= !strobe;
            if (strobe) begin
                if (comp_i) code_i <= (code_i & ~trial) | (trial >> 1);
                else        code_i <= code_i | (trial >> 1);
                if (comp_q) code_q <= (code_q & ~trial) | (trial >> 1);
                else        code_q <= code_q | (trial >> 1);
                trial <= trial >> 1;
                if (trial == 8'b0000_0001) done <= 1'b1;
            end
        end
    end

endmodule
