.subckt cell_nand A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB pfet w=420000u l=150000u
X1 Y B VPWR VPB pfet w=420000u l=150000u
X2 Y A n1 VNB nfet w=420000u l=150000u
X3 n1 B VGND VNB nfet w=420000u l=150000u
.ends
.subckt cell_tie VGND VNB VPB VPWR HI LO
XR0 VGND LO res w=480000u l=45000u
XR1 HI VPWR res w=480000u l=45000u
.ends
.subckt cell_fill VGND VNB VPB VPWR
.ends
