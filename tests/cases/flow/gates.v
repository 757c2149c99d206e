module top (a, VSS, VDD, q);
 input [1:0] a;
 inout VSS;
 inout VDD;
 output q;

 wire \odd[0] ;
 wire high;

 cell_nand _1_ (.Y(\odd[0] ),
    .B(a[1]),
    .A(a[0]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 cell_nand \gate$two  (.A(\odd[0] ), .B(high), .Y(q), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 cell_tie tie (.HI(high),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 cell_fill FILLER_0_0 (.VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
endmodule
