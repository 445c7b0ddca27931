module scant_block (CLK,
    CLK_OUT,
    CLK_DLY,
    VGND,
    VPWR);
 input CLK;
 output [1:0] CLK_OUT;
 output [0:0] CLK_DLY;
 inout VGND;
 inout VPWR;

 wire clk_root;
 wire clk_branch_0;
 wire clk_branch_1;

 FILL_1 FILLER_0_2 ();
 TAP TAP_0 ();
 CLKINV_1 root (.A(CLK),
    .Y(clk_root));
 CLKBUF_4 branch_0 (.A(clk_root),
    .X(clk_branch_0));
 CLKBUF_4 branch_1 (.A(clk_root),
    .X(clk_branch_1));
 CLKINV_1 leaf_0 (.A(clk_branch_0),
    .Y(CLK_OUT[0]));
 CLKINV_1 leaf_1 (.A(clk_branch_0),
    .Y(CLK_OUT[1]));
 DLY4 delay_0 (.A(clk_branch_0),
    .X(CLK_DLY[0]));
endmodule
