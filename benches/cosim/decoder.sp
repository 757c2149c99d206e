* DECODER IN D_COSIM
* Inputs sampled at half DVDD, outputs driven at DVDD levels through 1 kOhm onto t0 to t19.
* Node lists run from the highest bit of each vector down.
adecoder_in [clk pd d7 d6 d5 d4 d3 d2 d1 d0] [clk_d pd_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] decoder_adc
adecoder [clk_d pd_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ decoder_logic
adecoder_out [t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [t19_a t18_a t17_a t16_a t15_a t14_a t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a]
+ decoder_dac
.model decoder_adc adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model decoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/stadac_decoder.vvp"] delay=1n
.model decoder_dac dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=300p t_fall=300p)

* Source resistance of the logic's output drivers
rt0 t0_a t0 1k
rt1 t1_a t1 1k
rt2 t2_a t2 1k
rt3 t3_a t3 1k
rt4 t4_a t4 1k
rt5 t5_a t5 1k
rt6 t6_a t6 1k
rt7 t7_a t7 1k
rt8 t8_a t8 1k
rt9 t9_a t9 1k
rt10 t10_a t10 1k
rt11 t11_a t11 1k
rt12 t12_a t12 1k
rt13 t13_a t13 1k
rt14 t14_a t14 1k
rt15 t15_a t15 1k
rt16 t16_a t16 1k
rt17 t17_a t17 1k
rt18 t18_a t18 1k
rt19 t19_a t19 1k
