module scant_block (CLK,
    CLK_OUT,
    VGND,
    VPWR);
 input CLK;
 output [1:0] CLK_OUT;
 inout VGND;
 inout VPWR;

 wire clk_1_0;

 FILL_1 FILLER_0_2 ();
 CLKINV_1 root (.A(CLK),
    .Y(clk_1_0));
 CLKINV_1 stage2_0 (.A(clk_1_0),
    .Y(CLK_OUT[0]));
 CLKINV_1 stage2_1 (.A(clk_1_0),
    .Y(CLK_OUT[1]));
endmodule
