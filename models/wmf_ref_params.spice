* wmf_ref_params.spice, written by tools/characterise.tcl from build/characterise/extracted/wmf_ref.spice (md5 9db8e025962319641c7ef3dfc02db552) on 2026-12-26 17:04, corners tt, ss, ff, sf, fs, tt_res_high, tt_res_low, ss_res_low, ff_res_high, sf_res_high, fs_res_low, g from the solver at tt, sigma from 40 fixed seeds at tt

* tt: fit within 0.14% on the outputs and 0.18% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.19% on the temperature law, t90 +0.0% and +0.0% of the block's 13.36 and 25.74 us at 1.8 and 1.2 V
.model wmf_ref_tt wmf_ref_va
+ i_src=9.905712275e-08
+ i_snk=9.930562081e-08
+ v_ref=1.5
+ s1_src=-7.634143748e-05
+ s2_src=-0.001780869512
+ s1_snk=0.002510818343
+ s2_snk=-0.001762526443
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007609700722
+ t_ref=27
+ xt=0.6559197967
+ tc2=4.361178472e-06
+ v_src=0.0740208837
+ n_src=1.258218916
+ go_src=0.002742673827
+ v_snk=0.04094474241
+ n_snk=0.9312234531
+ go_snk=0.0006493478371
+ k_q=3.565603803
+ i_q=2.181747651e-08
+ q1=4.942636041e-08
+ q2=2.744340716e-08
+ v_start=0.7757218051
+ v_span=0.04230104367
+ tau=4.484320739e-06
+ tau_slope=1.872597673
+ sigma=0.01610021231

* ss: fit within 0.17% on the outputs and 0.18% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.21% on the temperature law, t90 -0.0% and +0.0% of the block's 14.77 and 32.59 us at 1.8 and 1.2 V
.model wmf_ref_ss wmf_ref_va
+ i_src=9.925481523e-08
+ i_snk=9.944012775e-08
+ v_ref=1.5
+ s1_src=0.0001428883975
+ s2_src=-0.001553580222
+ s1_snk=0.002184674848
+ s2_snk=-0.001564600665
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.008534547055
+ t_ref=27
+ xt=0.6586523085
+ tc2=4.435428554e-06
+ v_src=0.07149340909
+ n_src=1.240529556
+ go_src=0.002175422509
+ v_snk=0.04159718977
+ n_snk=0.9023773411
+ go_snk=0.0006562825455
+ k_q=3.549998387
+ i_q=1.655389493e-08
+ q1=4.042100224e-08
+ q2=2.184724661e-08
+ v_start=0.852602558
+ v_span=0.03760296284
+ tau=5.721387308e-06
+ tau_slope=2.079056367
+ sigma=0.01610021231

* ff: fit within 0.12% on the outputs and 0.17% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.17% on the temperature law, t90 +0.0% and +0.0% of the block's 12.30 and 21.06 us at 1.8 and 1.2 V
.model wmf_ref_ff wmf_ref_va
+ i_src=9.887384681e-08
+ i_snk=9.919055366e-08
+ v_ref=1.5
+ s1_src=-0.000385207063
+ s2_src=-0.002064340422
+ s1_snk=0.002764870636
+ s2_snk=-0.001998142515
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.006436808932
+ t_ref=27
+ xt=0.6527376554
+ tc2=4.234300239e-06
+ v_src=0.07680943251
+ n_src=1.274350146
+ go_src=0.003352675013
+ v_snk=0.04031846099
+ n_snk=0.9621305118
+ go_snk=0.0006539220102
+ k_q=3.582473879
+ i_q=2.785839883e-08
+ q1=5.921152566e-08
+ q2=3.413088892e-08
+ v_start=0.6918963794
+ v_span=0.05180014889
+ tau=3.644418973e-06
+ tau_slope=1.666582966
+ sigma=0.01610021231

* sf: fit within 0.15% on the outputs and 0.19% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.21% on the temperature law, t90 -0.0% and +0.0% of the block's 13.54 and 27.55 us at 1.8 and 1.2 V
.model wmf_ref_sf wmf_ref_va
+ i_src=9.888807984e-08
+ i_snk=9.912758984e-08
+ v_ref=1.5
+ s1_src=0.0001632333681
+ s2_src=-0.001723925949
+ s1_snk=0.002571978832
+ s2_snk=-0.001683005016
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007237869219
+ t_ref=27
+ xt=0.6490681491
+ tc2=3.914221208e-06
+ v_src=0.0692135271
+ n_src=1.238111056
+ go_src=0.00258347753
+ v_snk=0.04018184125
+ n_snk=0.978897348
+ go_snk=0.00065752271
+ k_q=3.559196507
+ i_q=1.661506232e-08
+ q1=4.127787984e-08
+ q2=2.143626874e-08
+ v_start=0.7390197874
+ v_span=0.1332277245
+ tau=4.713863982e-06
+ tau_slope=2.008809392
+ sigma=0.01610021231

* fs: fit within 0.14% on the outputs and 0.17% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.32% on the temperature law, t90 +0.0% and -0.0% of the block's 13.50 and 26.40 us at 1.8 and 1.2 V
.model wmf_ref_fs wmf_ref_va
+ i_src=9.923583018e-08
+ i_snk=9.948748784e-08
+ v_ref=1.5
+ s1_src=-0.000405559673
+ s2_src=-0.001861914838
+ s1_snk=0.002313061955
+ s2_snk=-0.001866334019
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.008028856234
+ t_ref=27
+ xt=0.6629668576
+ tc2=4.784635491e-06
+ v_src=0.07982589651
+ n_src=1.279343504
+ go_src=0.00286650652
+ v_snk=0.04175965775
+ n_snk=0.88786115
+ go_snk=0.0006664947356
+ k_q=3.576548371
+ i_q=2.856815908e-08
+ q1=5.729131978e-08
+ q2=3.334593705e-08
+ v_start=0.7908765908
+ v_span=0.05275105232
+ tau=4.592584471e-06
+ tau_slope=1.89642729
+ sigma=0.01610021231

* tt_res_high: fit within 0.17% on the outputs and 0.19% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.24% on the temperature law, t90 -0.0% and -0.0% of the block's 13.53 and 26.49 us at 1.8 and 1.2 V
.model wmf_ref_tt_res_high wmf_ref_va
+ i_src=8.514548027e-08
+ i_snk=8.536203958e-08
+ v_ref=1.5
+ s1_src=-3.322599791e-05
+ s2_src=-0.001742208633
+ s1_snk=0.002561318978
+ s2_snk=-0.001719027071
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007609700722
+ t_ref=27
+ xt=0.6643287833
+ tc2=4.455724194e-06
+ v_src=0.07047941686
+ n_src=1.243889603
+ go_src=0.002763056112
+ v_snk=0.03977669899
+ n_snk=0.9196680078
+ go_snk=0.0006760065857
+ k_q=3.556288344
+ i_q=2.267396349e-08
+ q1=4.873581218e-08
+ q2=2.750251587e-08
+ v_start=0.7817124834
+ v_span=0.04344063532
+ tau=4.627583649e-06
+ tau_slope=1.897054384
+ sigma=0.01610021231

* tt_res_low: fit within 0.31% on the outputs and 0.22% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.17% on the temperature law, t90 -0.0% and +0.0% of the block's 13.15 and 24.86 us at 1.8 and 1.2 V
.model wmf_ref_tt_res_low wmf_ref_va
+ i_src=1.181954027e-07
+ i_snk=1.184896383e-07
+ v_ref=1.5
+ s1_src=-0.0001449453007
+ s2_src=-0.001837732181
+ s1_snk=0.002453629129
+ s2_snk=-0.001827318702
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007609700722
+ t_ref=27
+ xt=0.6477459791
+ tc2=4.234654367e-06
+ v_src=0.07838845316
+ n_src=1.2735027
+ go_src=0.002739490645
+ v_snk=0.04241149125
+ n_snk=0.9463297712
+ go_snk=0.0006184191426
+ k_q=3.579208221
+ i_q=2.003059589e-08
+ q1=5.037327426e-08
+ q2=2.732786023e-08
+ v_start=0.7690842934
+ v_span=0.04267047525
+ tau=4.31086985e-06
+ tau_slope=1.845518066
+ sigma=0.01610021231

* ss_res_low: fit within 0.34% on the outputs and 0.24% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.17% on the temperature law, t90 -0.0% and -0.0% of the block's 14.47 and 30.94 us at 1.8 and 1.2 V
.model wmf_ref_ss_res_low wmf_ref_va
+ i_src=1.184440218e-07
+ i_snk=1.18663941e-07
+ v_ref=1.5
+ s1_src=0.0001022621526
+ s2_src=-0.001673595906
+ s1_snk=0.002154665136
+ s2_snk=-0.001694907951
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.008534547055
+ t_ref=27
+ xt=0.6503176401
+ tc2=4.295870908e-06
+ v_src=0.07574191812
+ n_src=1.256727787
+ go_src=0.002177547674
+ v_snk=0.04306993193
+ n_snk=0.9175031447
+ go_snk=0.0006288176079
+ k_q=3.563973245
+ i_q=1.467541351e-08
+ q1=4.137751663e-08
+ q2=2.164103832e-08
+ v_start=0.8452599418
+ v_span=0.03694728025
+ tau=5.43410229e-06
+ tau_slope=2.027226942
+ sigma=0.01610021231

* ff_res_high: fit within 0.19% on the outputs and 0.18% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.20% on the temperature law, t90 -0.0% and +0.0% of the block's 12.43 and 21.64 us at 1.8 and 1.2 V
.model wmf_ref_ff_res_high wmf_ref_va
+ i_src=8.499517276e-08
+ i_snk=8.5272016e-08
+ v_ref=1.5
+ s1_src=-0.0003243957675
+ s2_src=-0.002052455139
+ s1_snk=0.002841066443
+ s2_snk=-0.001982243643
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.006436808932
+ t_ref=27
+ xt=0.6608245183
+ tc2=4.298356547e-06
+ v_src=0.0731574524
+ n_src=1.260535047
+ go_src=0.003386188222
+ v_snk=0.03915487484
+ n_snk=0.9506260734
+ go_snk=0.0006822857843
+ k_q=3.573519842
+ i_q=2.86418371e-08
+ q1=5.850957757e-08
+ q2=3.415487556e-08
+ v_start=0.6971009757
+ v_span=0.05175253479
+ tau=3.749895157e-06
+ tau_slope=1.698646252
+ sigma=0.01610021231

* sf_res_high: fit within 0.17% on the outputs and 0.20% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.23% on the temperature law, t90 -0.0% and -0.0% of the block's 13.74 and 28.64 us at 1.8 and 1.2 V
.model wmf_ref_sf_res_high wmf_ref_va
+ i_src=8.499851478e-08
+ i_snk=8.520683125e-08
+ v_ref=1.5
+ s1_src=0.0001929645056
+ s2_src=-0.001662130014
+ s1_snk=0.002604528049
+ s2_snk=-0.001620597287
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.007237869219
+ t_ref=27
+ xt=0.6563769569
+ tc2=3.920173233e-06
+ v_src=0.06598197534
+ n_src=1.223165265
+ go_src=0.002599133502
+ v_snk=0.03900109779
+ n_snk=0.9678061058
+ go_snk=0.0006868571422
+ k_q=3.549411056
+ i_q=1.752265908e-08
+ q1=4.059480417e-08
+ q2=2.146467495e-08
+ v_start=0.7509404918
+ v_span=0.101491648
+ tau=4.908750606e-06
+ tau_slope=2.050772252
+ sigma=0.01610021231

* fs_res_low: fit within 0.31% on the outputs and 0.23% on the supply current at codes 0, 16 and 31 from 1.2 to 1.8 V, 0.24% on the temperature law, t90 -0.0% and +0.0% of the block's 13.31 and 25.39 us at 1.8 and 1.2 V
.model wmf_ref_fs_res_low wmf_ref_va
+ i_src=1.184023476e-07
+ i_snk=1.187031218e-07
+ v_ref=1.5
+ s1_src=-0.0005032388692
+ s2_src=-0.001927624029
+ s1_snk=0.002249466585
+ s2_snk=-0.001952357972
+ g_trim=1.08693891
+ r_fixed=45
+ r_on=0.008028856234
+ t_ref=27
+ xt=0.654018868
+ tc2=4.603710904e-06
+ v_src=0.08486379714
+ n_src=1.297398296
+ go_src=0.002888903305
+ v_snk=0.04321684065
+ n_snk=0.9030090379
+ go_snk=0.0006413119756
+ k_q=3.589490222
+ i_q=2.687214965e-08
+ q1=5.83722703e-08
+ q2=3.297559434e-08
+ v_start=0.7856769533
+ v_span=0.05314070633
+ tau=4.415573443e-06
+ tau_slope=1.848927834
+ sigma=0.01610021231
