* wmf_ref_params.spice, written by tools/characterise.tcl from build/characterise/extracted/wmf_ref.spice (md5 a713b24ff023b3bcffae0da7d29c2e1c) on 2026-12-26 09:35, corners tt, ss, ff, sf, fs, tt_res_high, tt_res_low, ss_res_low, ff_res_high, sf_res_high, fs_res_low, g from the solver at tt, sigma from 40 fixed seeds at tt

* tt: fit within 0.14% on the outputs and 0.18% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.19% on the temperature law, t90 +6.2% and -6.2% of the block's 8.05 and 11.13 us at 1.8 and 1.2 V
.model wmf_ref_tt wmf_ref_va
+ i_src=9.984436398e-08
+ i_snk=1.000947018e-07
+ v_ref=1.5
+ s1_src=0.0006380654076
+ s2_src=-0.001870294797
+ s1_snk=0.003225067341
+ s2_snk=-0.001850424667
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007609700722
+ t_ref=27
+ xt=0.6576452488
+ tc2=4.377199985e-06
+ v_src=0.07421700933
+ n_src=1.258895783
+ go_src=0.002742018846
+ v_snk=0.04100967758
+ n_snk=0.9318792079
+ go_snk=0.0006479145115
+ k_q=3.557963975
+ i_q=2.179279016e-08
+ q1=4.937607708e-08
+ q2=2.744922036e-08
+ v_start=0.6217944761
+ v_span=0.1246228638
+ tau=2.057836949e-06
+ sigma=0.0175290113

* ss: fit within 0.17% on the outputs and 0.18% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.21% on the temperature law, t90 +7.3% and -7.3% of the block's 8.51 and 12.13 us at 1.8 and 1.2 V
.model wmf_ref_ss wmf_ref_va
+ i_src=9.997034772e-08
+ i_snk=1.001573347e-07
+ v_ref=1.5
+ s1_src=0.0007896156766
+ s2_src=-0.001642596465
+ s1_snk=0.002835472644
+ s2_snk=-0.001652705839
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.008534547055
+ t_ref=27
+ xt=0.6605024124
+ tc2=4.444853436e-06
+ v_src=0.07166429254
+ n_src=1.241301433
+ go_src=0.002179278406
+ v_snk=0.04165625427
+ n_snk=0.9029775966
+ go_snk=0.0006551118627
+ k_q=3.5432468
+ i_q=1.655548075e-08
+ q1=4.039406332e-08
+ q2=2.1850229e-08
+ v_start=0.6935673973
+ v_span=0.1284700472
+ tau=2.136831497e-06
+ sigma=0.0175290113

* ff: fit within 0.11% on the outputs and 0.17% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.17% on the temperature law, t90 +6.1% and -6.1% of the block's 7.66 and 10.47 us at 1.8 and 1.2 V
.model wmf_ref_ff wmf_ref_va
+ i_src=9.973720919e-08
+ i_snk=1.000564519e-07
+ v_ref=1.5
+ s1_src=0.0003954592121
+ s2_src=-0.002166180735
+ s1_snk=0.003545126975
+ s2_snk=-0.002097804026
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.006436808932
+ t_ref=27
+ xt=0.6543401867
+ tc2=4.262410549e-06
+ v_src=0.07703240482
+ n_src=1.275034687
+ go_src=0.003351471915
+ v_snk=0.0403898738
+ n_snk=0.9628287943
+ go_snk=0.0006522465586
+ k_q=3.572422628
+ i_q=2.746694501e-08
+ q1=5.893889546e-08
+ q2=3.413093011e-08
+ v_start=0.5701322733
+ v_span=0.09928360909
+ tau=2.027462997e-06
+ sigma=0.0175290113

* sf: fit within 0.15% on the outputs and 0.19% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.21% on the temperature law, t90 +6.6% and -6.6% of the block's 8.38 and 11.90 us at 1.8 and 1.2 V
.model wmf_ref_sf wmf_ref_va
+ i_src=9.973888217e-08
+ i_snk=9.998032609e-08
+ v_ref=1.5
+ s1_src=0.0009361105103
+ s2_src=-0.001824016964
+ s1_snk=0.003344806838
+ s2_snk=-0.001781355315
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007237869219
+ t_ref=27
+ xt=0.6506628456
+ tc2=3.956562611e-06
+ v_src=0.06941591658
+ n_src=1.238853481
+ go_src=0.002582889647
+ v_snk=0.04025289817
+ n_snk=0.9795795995
+ go_snk=0.0006558129723
+ k_q=3.551020021
+ i_q=1.663398658e-08
+ q1=4.124679976e-08
+ q2=2.144538955e-08
+ v_start=0.6912588602
+ v_span=0.1914500588
+ tau=1.973176237e-06
+ sigma=0.0175290113

* fs: fit within 0.14% on the outputs and 0.17% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.32% on the temperature law, t90 +6.3% and -6.3% of the block's 7.99 and 11.00 us at 1.8 and 1.2 V
.model wmf_ref_fs wmf_ref_va
+ i_src=9.996438119e-08
+ i_snk=1.002178151e-07
+ v_ref=1.5
+ s1_src=0.0002547197059
+ s2_src=-0.001946988434
+ s1_snk=0.002973709048
+ s2_snk=-0.001950375924
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.008028856234
+ t_ref=27
+ xt=0.664924263
+ tc2=4.788657651e-06
+ v_src=0.08003320372
+ n_src=1.280262057
+ go_src=0.002866515097
+ v_snk=0.04181931587
+ n_snk=0.8884679532
+ go_snk=0.0006653941002
+ k_q=3.562431968
+ i_q=2.653879658e-08
+ q1=5.616962526e-08
+ q2=3.331073025e-08
+ v_start=0.6494591744
+ v_span=0.03005120211
+ tau=2.07917777e-06
+ sigma=0.0175290113

* tt_res_high: fit within 0.17% on the outputs and 0.19% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.23% on the temperature law, t90 +6.3% and -6.3% of the block's 8.05 and 11.13 us at 1.8 and 1.2 V
.model wmf_ref_tt_res_high wmf_ref_va
+ i_src=8.582335526e-08
+ i_snk=8.604145998e-08
+ v_ref=1.5
+ s1_src=0.0006831233793
+ s2_src=-0.001834808607
+ s1_snk=0.003276835272
+ s2_snk=-0.001810017609
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007609700722
+ t_ref=27
+ xt=0.6661593717
+ tc2=4.472501155e-06
+ v_src=0.07066583166
+ n_src=1.244670053
+ go_src=0.00276170663
+ v_snk=0.03983756229
+ n_snk=0.9202570844
+ go_snk=0.0006745766486
+ k_q=3.548490932
+ i_q=2.266731463e-08
+ q1=4.869154373e-08
+ q2=2.750827909e-08
+ v_start=0.626807666
+ v_span=0.09828334094
+ tau=2.082698737e-06
+ sigma=0.0175290113

* tt_res_low: fit within 0.31% on the outputs and 0.22% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.17% on the temperature law, t90 +6.1% and -6.1% of the block's 8.05 and 11.14 us at 1.8 and 1.2 V
.model wmf_ref_tt_res_low wmf_ref_va
+ i_src=1.1913368e-07
+ i_snk=1.194302411e-07
+ v_ref=1.5
+ s1_src=0.0005681046873
+ s2_src=-0.001930076712
+ s1_snk=0.00316773475
+ s2_snk=-0.001918234419
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007609700722
+ t_ref=27
+ xt=0.6493584353
+ tc2=4.249933429e-06
+ v_src=0.07859570523
+ n_src=1.274163971
+ go_src=0.002740072557
+ v_snk=0.04248173729
+ n_snk=0.9470660698
+ go_snk=0.0006170105222
+ k_q=3.571741563
+ i_q=1.997519961e-08
+ q1=5.031464146e-08
+ q2=2.733229213e-08
+ v_start=0.6162027798
+ v_span=0.1550632132
+ tau=2.028782615e-06
+ sigma=0.0175290113

* ss_res_low: fit within 0.34% on the outputs and 0.24% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.17% on the temperature law, t90 +7.2% and -7.2% of the block's 8.51 and 12.13 us at 1.8 and 1.2 V
.model wmf_ref_ss_res_low wmf_ref_va
+ i_src=1.192976897e-07
+ i_snk=1.195192046e-07
+ v_ref=1.5
+ s1_src=0.0007542817141
+ s2_src=-0.001759709213
+ s1_snk=0.002807449983
+ s2_snk=-0.001780176001
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.008534547055
+ t_ref=27
+ xt=0.6520658669
+ tc2=4.305726291e-06
+ v_src=0.07592384197
+ n_src=1.257418426
+ go_src=0.002178119791
+ v_snk=0.0431339267
+ n_snk=0.91817305
+ go_snk=0.0006276969073
+ k_q=3.557387115
+ i_q=1.464583206e-08
+ q1=4.134387311e-08
+ q2=2.164188088e-08
+ v_start=0.6884541456
+ v_span=0.1570121971
+ tau=2.108211486e-06
+ sigma=0.0175290113

* ff_res_high: fit within 0.19% on the outputs and 0.18% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.20% on the temperature law, t90 +6.2% and -6.2% of the block's 7.67 and 10.47 us at 1.8 and 1.2 V
.model wmf_ref_ff_res_high wmf_ref_va
+ i_src=8.573883063e-08
+ i_snk=8.601780111e-08
+ v_ref=1.5
+ s1_src=0.0004580035388
+ s2_src=-0.002151591064
+ s1_snk=0.003622019573
+ s2_snk=-0.002079161359
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.006436808932
+ t_ref=27
+ xt=0.6625600894
+ tc2=4.329533629e-06
+ v_src=0.07336923546
+ n_src=1.261319095
+ go_src=0.003383908544
+ v_snk=0.0392214156
+ n_snk=0.9512767274
+ go_snk=0.0006806169928
+ k_q=3.563235728
+ i_q=2.827479698e-08
+ q1=5.825548012e-08
+ q2=3.415565599e-08
+ v_start=0.5760559893
+ v_span=0.06631178549
+ tau=2.060114457e-06
+ sigma=0.0175290113

* sf_res_high: fit within 0.17% on the outputs and 0.20% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.22% on the temperature law, t90 +6.7% and -6.7% of the block's 8.38 and 11.90 us at 1.8 and 1.2 V
.model wmf_ref_sf_res_high wmf_ref_va
+ i_src=8.573152676e-08
+ i_snk=8.594150048e-08
+ v_ref=1.5
+ s1_src=0.0009677902209
+ s2_src=-0.001762592816
+ s1_snk=0.003378970194
+ s2_snk=-0.001719275769
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007237869219
+ t_ref=27
+ xt=0.6581423429
+ tc2=3.968679171e-06
+ v_src=0.06615632116
+ n_src=1.223803968
+ go_src=0.00259821281
+ v_snk=0.039067702
+ n_snk=0.9684172419
+ go_snk=0.0006851558164
+ k_q=3.541071219
+ i_q=1.755897361e-08
+ q1=4.056908849e-08
+ q2=2.147294492e-08
+ v_start=0.6955212477
+ v_span=0.1690908675
+ tau=1.995417204e-06
+ sigma=0.0175290113

* fs_res_low: fit within 0.31% on the outputs and 0.22% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.24% on the temperature law, t90 +6.1% and -6.1% of the block's 7.99 and 11.00 us at 1.8 and 1.2 V
.model wmf_ref_fs_res_low wmf_ref_va
+ i_src=1.192711097e-07
+ i_snk=1.195742614e-07
+ v_ref=1.5
+ s1_src=0.0001555489437
+ s2_src=-0.002010887439
+ s1_snk=0.002910717932
+ s2_snk=-0.002034910697
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.008028856234
+ t_ref=27
+ xt=0.6558841402
+ tc2=4.609253727e-06
+ v_src=0.08508602097
+ n_src=1.297981117
+ go_src=0.002891047813
+ v_snk=0.04328134112
+ n_snk=0.9036930117
+ go_snk=0.0006402755192
+ k_q=3.575891345
+ i_q=2.477192509e-08
+ q1=5.717646913e-08
+ q2=3.292591843e-08
+ v_start=0.6464403432
+ v_span=0.04774841734
+ tau=2.061493135e-06
+ sigma=0.0175290113
