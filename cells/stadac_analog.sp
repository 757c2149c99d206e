.include stadac_core.sp

.subckt stadac_analog AVDD DVDD VSS CLK PD VREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ IOUTP IOUTN REFSEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* CLOCK GATE AND RETIMING
xgate DVDD VSS CLK PD CKG stadac_clkgate
xff0 DVDD VSS T0 CKG PD Q0 QB0 stadac_retime
xff1 DVDD VSS T1 CKG PD Q1 QB1 stadac_retime
xff2 DVDD VSS T2 CKG PD Q2 QB2 stadac_retime
xff3 DVDD VSS T3 CKG PD Q3 QB3 stadac_retime
xff4 DVDD VSS T4 CKG PD Q4 QB4 stadac_retime
xff5 DVDD VSS T5 CKG PD Q5 QB5 stadac_retime
xff6 DVDD VSS T6 CKG PD Q6 QB6 stadac_retime
xff7 DVDD VSS T7 CKG PD Q7 QB7 stadac_retime
xff8 DVDD VSS T8 CKG PD Q8 QB8 stadac_retime
xff9 DVDD VSS T9 CKG PD Q9 QB9 stadac_retime
xff10 DVDD VSS T10 CKG PD Q10 QB10 stadac_retime
xff11 DVDD VSS T11 CKG PD Q11 QB11 stadac_retime
xff12 DVDD VSS T12 CKG PD Q12 QB12 stadac_retime
xff13 DVDD VSS T13 CKG PD Q13 QB13 stadac_retime
xff14 DVDD VSS T14 CKG PD Q14 QB14 stadac_retime
xff15 DVDD VSS T15 CKG PD Q15 QB15 stadac_retime
xff16 DVDD VSS T16 CKG PD Q16 QB16 stadac_retime
xff17 DVDD VSS T17 CKG PD Q17 QB17 stadac_retime
xff18 DVDD VSS T18 CKG PD Q18 QB18 stadac_retime
xff19 DVDD VSS T19 CKG PD Q19 QB19 stadac_retime

* CORE
xcore AVDD DVDD VSS PD VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 QB16 QB17 QB18 QB19 IOUTP IOUTN
+ REFSEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 stadac_core

* ESTIMATED WIRE LOADS
* Clock tree wiring to the 20 flip-flops, about 700 um
cckg CKG VSS 150f
.ends stadac_analog
