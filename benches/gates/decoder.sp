* DECODER AS ITS ROUTED GATE NETLIST
* `make flow` writes the netlist. signoff supplies the kit's transistor cells and device models for it, and drops any
* copy that a deck includes.
.include ../../build/flow/stadac_decoder.sp

xdecoder dvdd vss clk pd dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 stadac_decoder

* CODE INPUTS THROUGH 1 KOHM
rd0 d0 dr0 1k
rd1 d1 dr1 1k
rd2 d2 dr2 1k
rd3 d3 dr3 1k
rd4 d4 dr4 1k
rd5 d5 dr5 1k
rd6 d6 dr6 1k
rd7 d7 dr7 1k
