// two registers in a row, for the timing script's tests
module pair (clk, rst_n, d, q);
    input clk;
    input rst_n;
    input d;
    output q;
    wire mid;
    wire mid_buffered;
    sg13g2_dfrbpq_1 first (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(mid));
    sg13g2_buf_1 buffer (.A(mid), .X(mid_buffered));
    sg13g2_dfrbpq_1 second (.CLK(clk), .D(mid_buffered), .RESET_B(rst_n), .Q(q));
endmodule
