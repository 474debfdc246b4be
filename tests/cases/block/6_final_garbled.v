.X(z[0]));
 grinv_2 \lane[0].u_inv_a  (.A(net1),
    .Y(\n1[0] ));
 grinv_2 \lane[0].u_inv_b  (.A(\n2[0] ),
 .Y(\n3[0]
    ?????????
 sg13g2_nand2_1 \lane[0].u_nand  (.Y(\n4[0] ),
