.subckt stadac_core AVDD DVDD VSS PD VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 QB16 QB17 QB18 QB19 IOUTP IOUTN
+ REFSEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* REFERENCE LOOP
* FB goes to the non-inverting input because the reference cell inverts from VBP to FB
xamp AVDD VSS FB REFIN VBP PD stadac_refamp
xref AVDD VSS VBP VCASC FB stadac_refcell
xcas AVDD VSS VBP VCASC PD stadac_casbias

* SWITCH ON-LEVEL
xswbias AVDD VSS VBP VCASC PD VL stadac_swbias

* UNIT ARRAY
xarray AVDD VBP VCASC C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14
+ C15 C16 C17 C18 C19 stadac_array

* DRIVERS AND SWITCH PAIRS
xdrv0 DVDD VSS VL Q0 QB0 GP0 GN0 stadac_swdrv weight=16
xsw0 C0 GP0 GN0 IOUTP IOUTN stadac_switch weight=16
xdrv1 DVDD VSS VL Q1 QB1 GP1 GN1 stadac_swdrv weight=16
xsw1 C1 GP1 GN1 IOUTP IOUTN stadac_switch weight=16
xdrv2 DVDD VSS VL Q2 QB2 GP2 GN2 stadac_swdrv weight=16
xsw2 C2 GP2 GN2 IOUTP IOUTN stadac_switch weight=16
xdrv3 DVDD VSS VL Q3 QB3 GP3 GN3 stadac_swdrv weight=16
xsw3 C3 GP3 GN3 IOUTP IOUTN stadac_switch weight=16
xdrv4 DVDD VSS VL Q4 QB4 GP4 GN4 stadac_swdrv weight=16
xsw4 C4 GP4 GN4 IOUTP IOUTN stadac_switch weight=16
xdrv5 DVDD VSS VL Q5 QB5 GP5 GN5 stadac_swdrv weight=16
xsw5 C5 GP5 GN5 IOUTP IOUTN stadac_switch weight=16
xdrv6 DVDD VSS VL Q6 QB6 GP6 GN6 stadac_swdrv weight=16
xsw6 C6 GP6 GN6 IOUTP IOUTN stadac_switch weight=16
xdrv7 DVDD VSS VL Q7 QB7 GP7 GN7 stadac_swdrv weight=16
xsw7 C7 GP7 GN7 IOUTP IOUTN stadac_switch weight=16
xdrv8 DVDD VSS VL Q8 QB8 GP8 GN8 stadac_swdrv weight=16
xsw8 C8 GP8 GN8 IOUTP IOUTN stadac_switch weight=16
xdrv9 DVDD VSS VL Q9 QB9 GP9 GN9 stadac_swdrv weight=16
xsw9 C9 GP9 GN9 IOUTP IOUTN stadac_switch weight=16
xdrv10 DVDD VSS VL Q10 QB10 GP10 GN10 stadac_swdrv weight=16
xsw10 C10 GP10 GN10 IOUTP IOUTN stadac_switch weight=16
xdrv11 DVDD VSS VL Q11 QB11 GP11 GN11 stadac_swdrv weight=16
xsw11 C11 GP11 GN11 IOUTP IOUTN stadac_switch weight=16
xdrv12 DVDD VSS VL Q12 QB12 GP12 GN12 stadac_swdrv weight=16
xsw12 C12 GP12 GN12 IOUTP IOUTN stadac_switch weight=16
xdrv13 DVDD VSS VL Q13 QB13 GP13 GN13 stadac_swdrv weight=16
xsw13 C13 GP13 GN13 IOUTP IOUTN stadac_switch weight=16
xdrv14 DVDD VSS VL Q14 QB14 GP14 GN14 stadac_swdrv weight=16
xsw14 C14 GP14 GN14 IOUTP IOUTN stadac_switch weight=16
xdrv15 DVDD VSS VL Q15 QB15 GP15 GN15 stadac_swdrv weight=4
xsw15 C15 GP15 GN15 IOUTP IOUTN stadac_switch weight=4
xdrv16 DVDD VSS VL Q16 QB16 GP16 GN16 stadac_swdrv weight=4
xsw16 C16 GP16 GN16 IOUTP IOUTN stadac_switch weight=4
xdrv17 DVDD VSS VL Q17 QB17 GP17 GN17 stadac_swdrv weight=4
xsw17 C17 GP17 GN17 IOUTP IOUTN stadac_switch weight=4
xdrv18 DVDD VSS VL Q18 QB18 GP18 GN18 stadac_swdrv weight=2
xsw18 C18 GP18 GN18 IOUTP IOUTN stadac_switch weight=2
xdrv19 DVDD VSS VL Q19 QB19 GP19 GN19 stadac_swdrv weight=1
xsw19 C19 GP19 GN19 IOUTP IOUTN stadac_switch weight=1

* ON-CHIP REFERENCE
* Placed after every other block, so the mismatch draws of the blocks above stay as they were without it
xrefsel DVDD VSS PD REFSEL VREF VBG REFIN PDBG stadac_refsel
xbg AVDD VSS PDBG BGA BGB BGG BGC BGN stadac_bandgap
xbgamp AVDD VSS PDBG BGB BGA BGG stadac_bgamp
xbgtrim AVDD VSS BGG BGC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VBG stadac_bgtrim

* ESTIMATED WIRE LOADS
* Plain capacitors: the kit's corner libraries carry no metal wiring capacitor model. The bias and cell lines
* inside the array come with its extracted netlist.
* Output lines pass the 20 switch pairs to the pin, about 1.5 mm each
cioutp IOUTP VSS 0.3p
cioutn IOUTN VSS 0.3p
* Reference lines from the bandgap to the selector and on to the amplifier, about 150 um each
cvbg VBG VSS 30f
crefin REFIN VSS 30f
.ends stadac_core
