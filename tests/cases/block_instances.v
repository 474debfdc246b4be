// Cell list cases for bltol.block; not part of the flow.
module block_cases (
  input  [1:0] a,
  output [1:0] y
);
  wire [1:0] n1, n2, n3;
  // grbogus_1 u_line (.A(a[0]), .Y(n1[0]));
  /* grbogus_2 u_block (
       .A(a[0]), .Y(n1[0])); */

  genvar i;
  generate
    for (i = 0; i < 2; i = i + 1) begin : lane
      (* src = "block_instances.v:14" *) grinv_2 u_inv (.A(a[i]), .Y(n1[i]));
      (* keep,
         dont_touch *)
      sg13g2_inv_1 u_kit (.A(n1[i]), .Y(n2[i]));
      sg13g2_buf_1 #(
        .DELAY(2),
        .WIDTH(1)
      ) u_param (.A(n2[i]), .X(n3[i]));
    end
  endgenerate
  assign y = n3;
endmodule
