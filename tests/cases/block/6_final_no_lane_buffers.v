module bltol_block (pad,
    pad2,
    pad2_y,
    pad3,
    pad3_y,
    pad_y,
    a,
    b,
    y,
    z);
 input pad;
 input pad2;
 output pad2_y;
 input pad3;
 output pad3_y;
 output pad_y;
 input [1:0] a;
 input [1:0] b;
 output [1:0] y;
 output [1:0] z;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire \n1[0] ;
 wire \n1[1] ;
 wire \n2[0] ;
 wire \n2[1] ;
 wire \n3[0] ;
 wire \n3[1] ;
 wire \n4[0] ;
 wire \n4[1] ;

 grtap_1 TAP_TAPCELL_ROW_0_0 ();
 grtap_1 TAP_TAPCELL_ROW_1_1 ();
 grinv_2 \lane[0].u_inv_a  (.A(net1),
    .Y(\n1[0] ));
 grinv_2 \lane[0].u_inv_b  (.A(\n2[0] ),
    .Y(\n3[0] ));
 grinv_2 \lane[0].u_inv_y  (.A(\n4[0] ),
    .Y(net5));
 sg13g2_inv_1 \lane[0].u_kit_a  (.Y(\n2[0] ),
    .A(\n1[0] ));
 sg13g2_nand2_1 \lane[0].u_nand  (.Y(\n4[0] ),
    .A(\n3[0] ),
    .B(net3));
 grinv_2 \lane[1].u_inv_a  (.A(net2),
    .Y(\n1[1] ));
 grinv_2 \lane[1].u_inv_b  (.A(\n2[1] ),
    .Y(\n3[1] ));
 grinv_2 \lane[1].u_inv_y  (.A(\n4[1] ),
    .Y(net6));
 sg13g2_inv_1 \lane[1].u_kit_a  (.Y(\n2[1] ),
    .A(\n1[1] ));
 sg13g2_nand2_1 \lane[1].u_nand  (.Y(\n4[1] ),
    .A(\n3[1] ),
    .B(net4));
 sg13g2_buf_1 input1 (.A(a[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(a[1]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(b[0]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(b[1]),
    .X(net4));
 sg13g2_buf_1 output5 (.A(net5),
    .X(y[0]));
 sg13g2_buf_1 output6 (.A(net6),
    .X(y[1]));
 sg13g2_buf_1 output7 (.A(\n1[0] ),
    .X(z[0]));
 sg13g2_buf_1 output8 (.A(\n1[1] ),
    .X(z[1]));
 rx3v_hv_1 u_rx_hv (.PAD(pad),
    .Y(pad_y));
 rx3v_stk2_1 u_rx_stk2 (.PAD(pad2),
    .Y(pad2_y));
 rx3v_stk3_1 u_rx_stk3 (.PAD(pad3),
    .Y(pad3_y));
endmodule
