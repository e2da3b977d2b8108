* the extracted ctia cell of strays_core.spice with the label T1 lost: Magic names that
* net by its coordinates
.subckt ctia VDD VSS SUM VREF OTA_O CTIA_OUT rst rst_b s1 s1_b s10 s10_b VBN VBNC VBP VBPC
X3 CTIA_OUT rst SUM VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X11 SUM s10_b t10 VDD sg13_hv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=0.4u pre_layout=0
X12 a_n1418_2203# CTIA_OUT cap_cmim l=21.03u w=21.03u
X13 t10 CTIA_OUT cap_cmim l=21.03u w=21.03u
X17 xota_tail SUM xota_fb VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X33 a_n1418_2203# s1 CTIA_OUT VDD sg13_hv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=0.4u pre_layout=0
X48 SUM s1_b a_n1418_2203# VDD sg13_hv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=0.4u pre_layout=0
X63 SUM rst_b CTIA_OUT VDD sg13_hv_pmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.4u pre_layout=0
Cw0 CTIA_OUT SUM 2.2508e-16
Cw4 CTIA_OUT rst 5.0156e-16
Cw5 CTIA_OUT rst_b 1.5165e-16
Cw10 CTIA_OUT a_n1418_2203# 2.16157e-15
Cw11 CTIA_OUT t10 1.58327e-14
Cw26 SUM VSS 4.64623e-14
Cw27 SUM rst 3.7539e-16
Cw28 SUM rst_b 3.953e-17
Cw33 SUM a_n1418_2203# 2.8819e-16
Cw34 SUM t10 2.7993e-16
Cw86 VSS a_n1418_2203# 1.74002e-14
Cw94 rst rst_b 4.49365e-15
Cw99 s1 a_n1418_2203# 6.4511e-16
Cw107 a_n1418_2203# t10 3.115e-17
.ends ctia
