// Two lanes of flow/bltol_block.v, the source of the final netlist cases; not part of the flow.
module bltol_block (
  input  [1:0] a,
  input  [1:0] b,
  output [1:0] y,
  output [1:0] z,
  input        pad,
  output       pad_y,
  input        pad2,
  output       pad2_y,
  input        pad3,
  output       pad3_y
);
  wire [1:0] n1, n2, n3, n4;

  genvar i;
  generate
    for (i = 0; i < 2; i = i + 1) begin : lane
      grinv_2      u_inv_a (.A(a[i]), .Y(n1[i]));
      sg13g2_inv_1 u_kit_a (.A(n1[i]), .Y(n2[i]));
      grinv_2      u_inv_b (.A(n2[i]), .Y(n3[i]));
      sg13g2_nand2_1 u_nand (.A(n3[i]), .B(b[i]), .Y(n4[i]));
      grinv_2      u_inv_y (.A(n4[i]), .Y(y[i]));
      sg13g2_buf_1 u_buf_z (.A(n1[i]), .X(z[i]));
    end
  endgenerate

  rx3v_hv_1   u_rx_hv  (.PAD(pad), .Y(pad_y));
  rx3v_stk2_1 u_rx_stk2 (.PAD(pad2), .Y(pad2_y));
  rx3v_stk3_1 u_rx_stk3 (.PAD(pad3), .Y(pad3_y));
endmodule
