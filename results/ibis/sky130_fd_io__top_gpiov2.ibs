[IBIS Ver]           5.0
[File Name]          sky130_fd_io__top_gpiov2.ibs
[File Rev]           1.0
[Source]
ixems ibis --sample cells/sample_ibis.toml, ngspice on the extracted netlist
[Notes]
gpiov2_pp_fast gpiov2_pp_fast_tt_iv_high: the ramp's two directions lie at most
0.92084 mA apart, at 4.3 V
gpiov2_pp_fast gpiov2_pp_fast_tt_iv_low: the ramp's two directions lie at most
4.683 mA apart, at -3.075 V
gpiov2_pp_fast gpiov2_pp_fast_tt_iv_tri: the ramp's two directions lie at most
0.08657853 mA apart, at 1.25 V
gpiov2_pp_fast gpiov2_pp_fast_ss_iv_high: the ramp's two directions lie at most
1.18615 mA apart, at 3.85 V
gpiov2_pp_fast gpiov2_pp_fast_ss_iv_low: the ramp's two directions lie at most
5.982 mA apart, at -3.225 V
gpiov2_pp_fast gpiov2_pp_fast_ss_iv_tri: the ramp's two directions lie at most
0.06927 mA apart, at -0.7 V
gpiov2_pp_fast gpiov2_pp_fast_ff_3v6_iv_high: the ramp's two directions lie at
most 0.61402 mA apart, at 4.575 V
gpiov2_pp_fast gpiov2_pp_fast_ff_3v6_iv_low: the ramp's two directions lie at
most 3.504 mA apart, at -2.975 V
gpiov2_pp_fast gpiov2_pp_fast_ff_3v6_iv_tri: the ramp's two directions lie at
most 0.09649374 mA apart, at 1.325 V
gpiov2_pp_fast [Pulldown] 19 rows from 433 sweep points; worst error between
rows 0.93101572 mA (2.4522451% of the current there, 98.0898039% of its
allowance, placed at 50% of the I-V limit) at -0.575 V in the min column
gpiov2_pp_fast [Pullup] 24 rows from 433 sweep points; worst error between rows
0.919259444 mA (1.84030767% of the current there, 73.6123067% of its allowance,
placed at 50% of the I-V limit) at 4.575 V in the max column
gpiov2_pp_fast [GND Clamp] 23 rows from 277 sweep points; worst error between
rows 4.93333182 mA (2.33193818% of the current there, 93.2775272% of its
allowance, placed at 50% of the I-V limit) at -1.05 V in the max column
gpiov2_pp_fast [POWER Clamp] 23 rows from 145 sweep points; worst error between
rows 0.8711225 mA (2.45107094% of the current there, 98.0428376% of its
allowance, placed at 50% of the I-V limit) at -1.175 V in the max column
Rising Waveform to ground: 31 points from 1356 samples; worst error between
points 16.444996 mV at 7.07 ns in the min column
Rising Waveform to VDDIO: 28 points from 1356 samples; worst error between
points 14.491425 mV at 1.56 ns in the min column
Falling Waveform to ground: 22 points from 1356 samples; worst error between
points 14.69252 mV at 0.58 ns in the max column
Falling Waveform to VDDIO: 32 points from 1356 samples; worst error between
points 13.7352258 mV at 2.42 ns in the typ column
gpiov2_pp_fast at tt: VDDIO current peak 31.70811 mA over the four V-t edges
gpiov2_pp_fast at ss: VDDIO current peak 22.77073 mA over the four V-t edges
gpiov2_pp_fast at ff_3v6: VDDIO current peak 42.97789 mA over the four V-t edges
[Component]          sky130_fd_io__top_gpiov2
[Manufacturer]       SkyWater sky130_fd_io, characterised by IXEMS
[Package]
| variable     typ            min            max
R_pkg          0.05           0.05           0.05
L_pkg          1e-09          1e-09          1e-09
C_pkg          5e-13          5e-13          5e-13
[Pin]  signal_name     model_name      R_pin     L_pin     C_pin
PAD    PAD             gpiov2_pp_fast  NA        NA        NA
VCCD   VCCD            POWER           NA        NA        NA
VCCHIB VCCHIB          POWER           NA        NA        NA
VDDIO  VDDIO           POWER           NA        NA        NA
VDDIO_Q VDDIO_Q         POWER           NA        NA        NA
VDDA   VDDA            POWER           NA        NA        NA
VSWITCH VSWITCH         POWER           NA        NA        NA
VSSD   VSSD            GND             NA        NA        NA
VSSIO  VSSIO           GND             NA        NA        NA
VSSIO_Q VSSIO_Q         GND             NA        NA        NA
VSSA   VSSA            GND             NA        NA        NA
[Model]              gpiov2_pp_fast
Model_type     I/O
Polarity       Non-Inverting
Enable         Active-Low
Vinl = 1.241456
Vinh = 1.864355
Vmeas = 1.65
Cref = 0
Rref = 50
Vref = 0
| variable     typ            min            max
C_comp         1.957487e-12   2.000885e-12   1.915514e-12
[Temperature Range]  25             100            -40
[Voltage Range]      3.3            3              3.6
[Pulldown]
| Voltage      I(typ)         I(min)         I(max)
-3.6           -0.080324      -0.0609465     -0.100781
-1.95          -0.0716265     -0.0520755     -0.0927615
-1.025         -0.05966835    -0.0416958     -0.0811738
-0.925         -0.05849585    -0.0403281     -0.08296609
-0.8           -0.06041798    -0.03894695    -0.09331233
-0.725         -0.06352618    -0.03865346    -0.08836867
-0.625         -0.0586488     -0.03912622    -0.07840284
-0.5           -0.04758208    -0.03389775    -0.06370843
-0.125         -0.01217266    -0.008505451   -0.01665594
0.1            0.009444705    0.006529777    0.01304748
0.2            0.0181286      0.01251778     0.02507431
0.375          0.03158981     0.0217595      0.0437828
0.725          0.05237801     0.03590983     0.07275088
1.1            0.06548869     0.04501987     0.08991721
1.475          0.07088244     0.04912952     0.09600854
2.225          0.07521867     0.05255674     0.1008468
5.75           0.083778       0.057413       0.1136198
6.525          0.0947615      0.065607       0.1295365
7.2            0.117832       0.082399       0.160988
[Pullup]
| Voltage      I(typ)         I(min)         I(max)
-3.6           0.028374       0.021856       0.036438
-1.825         0.02274285     0.0172523      0.02944445
-1.45          0.02205685     0.0162943      0.0289822
-1.325         0.0223634      0.01614885     0.0301513
-1.25          0.02301505     0.0161986      0.03241976
-1.2           0.02386726     0.01633975     0.03566764
-1.1           0.02770026     0.01710277     0.04609255
-1.05          0.03069423     0.01789083     0.04721184
-0.975         0.03286598     0.01974712     0.04471994
-0.9           0.03121578     0.02142133     0.04119249
-0.825         0.02829636     0.02094127     0.03721191
-0.625         0.01990724     0.01501015     0.02645809
-0.375         0.0114146      0.008516322    0.01538678
0.025          -0.0007229625  -0.0005284592  -0.0009964472
0.25           -0.006757062   -0.004931558   -0.009325638
0.45           -0.01143502    -0.008333996   -0.01580152
0.75           -0.01732345    -0.01259378    -0.02399119
1.025          -0.02161206    -0.01565293    -0.03000125
1.325          -0.02510409    -0.01807455    -0.03483985
2.15           -0.02996769    -0.02159132    -0.04112082
3.35           -0.03406304    -0.02462791    -0.0463034
3.9            -0.03552728    -0.02502105    -0.04823847
6.4            -0.03554       -0.0235355     -0.051178
7.2            -0.0372275     -0.0253975     -0.054022
[GND Clamp]
| Voltage      I(typ)         I(min)         I(max)
-3.6           -3.59107       -3.683766      -3.518504
-1.25          -0.5493618     -0.6644063     -0.4534522
-0.975         -0.2211738     -0.3351359     -0.1276269
-0.925         -0.1660995     -0.2782133     -0.07717791
-0.9           -0.1397043     -0.250327      -0.05498294
-0.875         -0.1143747     -0.2229072     -0.03621974
-0.85          -0.09039846    -0.1960504     -0.02198943
-0.825         -0.06821834    -0.1698695     -0.01289086
-0.8           -0.04850117    -0.1445293     -0.008165822
-0.775         -0.03204066    -0.1202184     -0.005769241
-0.75          -0.01946139    -0.09720019    -0.004301086
-0.725         -0.01096779    -0.07584169    -0.003195416
-0.7           -0.005988431   -0.05657877    -0.002279623
-0.675         -0.003301616   -0.03996585    -0.001523954
-0.65          -0.001849382   -0.02645208    -0.0009399478
-0.625         -0.001043463   -0.01631253    -0.0005333448
-0.6           -0.0005870649  -0.00942662    -0.0002778187
-0.575         -0.0003256645  -0.005186684   -0.0001354052
-0.55          -0.0001765828  -0.002774848   -6.460582e-05
-0.525         -9.401394e-05  -0.001460349   -2.990958e-05
-0.475         -2.637629e-05  -0.0003963688  -6.151662e-06
-0.35          -1.02131e-06   -1.547177e-05  -1.0995e-07
3.3            1.668e-08      1.21955e-07    -2.505e-09
[POWER Clamp]
| Voltage      I(typ)         I(min)         I(max)
-3.6           1.917451       1.965174       1.888586
-1.6           0.3684068      0.4303886      0.3253127
-1.325         0.1709544      0.2337489      0.1263553
-1.25          0.1209934      0.1828983      0.07743929
-1.2           0.08966384     0.1501805      0.04831037
-1.15          0.06088942     0.1187826      0.02451285
-1.125         0.04787952     0.1037325      0.0157055
-1.1           0.03610077     0.08921968     0.009450649
-1.075         0.02588787     0.07535673     0.00557987
-1.05          0.01754909     0.06227749     0.00342494
-1.025         0.01121414     0.05013391     0.002284064
-1             0.006813848    0.03912898     0.001651126
-0.975         0.004050405    0.0294559      0.001256521
-0.95          0.002430015    0.02129322     0.000985018
-0.925         0.001503294    0.0147649      0.0007819578
-0.9           0.0009782162   0.009830021    0.0006221851
-0.875         0.0006782954   0.006336236    0.0004949142
-0.85          0.0004987487   0.004000035    0.0003930224
-0.825         0.0003844427   0.002506167    0.0003111511
-0.775         0.0002501776   0.001033927    0.0001874095
-0.725         0.0001484445   0.0004729428   8.880027e-05
-0.575         8.744699e-06   4.022967e-05   1.840551e-06
-1.287859e-14  1.668e-08      6.7165e-08     1.835e-09
[Ramp]
| variable typ                    min                    max
dV/dt_r    0.8487964/2.044731e-09 0.611766/2.771063e-09  1.144634/6.385349e-09
dV/dt_f    1.549816/8.084347e-09  1.236233/1.31402e-08   1.8212/4.961053e-09
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time         V(typ)         V(min)         V(max)
0              0.0005403616   0.0009029795   0.0002460849
7.2e-10        0.0003281332   0.0006936259   0.0005986492
1.24e-09       -0.01632342    0.001104507    -0.05329472
1.46e-09       -0.03652739    -0.001807502   -0.008434622
1.64e-09       -0.03150877    -0.01255058    -0.00231452
1.73e-09       -0.0180125     -0.01874548    0.05242205
1.88e-09       -0.005041913   -0.03036445    0.2164822
1.95e-09       -0.001805349   -0.03321554    0.2651635
2.07e-09       0.0004107409   -0.02613656    0.3021606
2.26e-09       0.001008343    -0.01005767    0.3112638
2.38e-09       0.05145972     -0.0046225     0.3103051
2.52e-09       0.1477639      -0.00191075    0.3146918
2.72e-09       0.2300668      0.0001627492   0.4081757
2.91e-09       0.2512097      0.0009774959   0.5882705
3.18e-09       0.2513972      -0.001283246   0.8971592
3.41e-09       0.2523393      0.05672511     1.123493
3.62e-09       0.2952185      0.1340159      1.277453
3.82e-09       0.382358       0.176941       1.371806
4.11e-09       0.5584856      0.1953971      1.420453
4.69e-09       0.8827911      0.1951788      1.439336
5.07e-09       1.024129       0.2127269      1.447694
5.5e-09        1.115519       0.3065456      1.456986
5.89e-09       1.1545         0.4274256      1.465161
6.58e-09       1.177154       0.6234536      1.479173
7.57e-09       1.188477       0.7961682      1.498551
8.88e-09       1.198909       0.8860846      1.523097
1.097e-08      1.213274       0.928152       1.559935
2.4e-08        1.283234       0.9595595      1.731247
3.9e-08        1.338906       0.9800172      1.832625
5.85e-08       1.382857       0.9999766      1.885701
8.95e-08       1.415201       1.020513       1.90797
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time         V(typ)         V(min)         V(max)
0              0.7167079      0.9390015      0.5643016
7.9e-10        0.7163775      0.9385774      0.5614763
8.7e-10        0.7151915      0.9385996      0.6018067
9.1e-10        0.7137721      0.9386185      0.6536053
9.6e-10        0.7110807      0.9386953      0.7683987
1.02e-09       0.7095434      0.938789       1.017432
1.08e-09       0.7198299      0.9388903      1.402847
1.13e-09       0.7450596      0.9387142      1.797004
1.18e-09       0.7936434      0.9381584      2.231875
1.24e-09       0.8950409      0.9362048      2.735855
1.28e-09       1.008628       0.9340641      2.988942
1.32e-09       1.128981       0.9318512      3.157025
1.36e-09       1.293023       0.9294314      3.272911
1.4e-09        1.472973       0.9270116      3.350003
1.49e-09       1.939602       0.9362729      3.458868
1.61e-09       2.587608       1.005233       3.530734
1.65e-09       2.771894       1.043993       3.544024
1.7e-09        2.940368       1.118585       3.558212
1.75e-09       3.048157       1.211267       3.569709
1.81e-09       3.126358       1.344958       3.57956
1.99e-09       3.240476       1.850868       3.592905
2.22e-09       3.279631       2.547168       3.593104
2.31e-09       3.283529       2.742998       3.590126
2.36e-09       3.286091       2.81506        3.588705
2.47e-09       3.291074       2.901123       3.58574
2.61e-09       3.295014       2.953502       3.58278
3e-09          3.296032       2.993461       3.586901
8.95e-08       3.299994       2.999993       3.599998
[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time         V(typ)         V(min)         V(max)
0              1.415681       1.020856       1.908334
7.5e-10        1.417272       1.022887       1.929892
8.1e-10        1.419536       1.022852       1.895749
8.6e-10        1.423414       1.022699       1.806039
9.2e-10        1.433037       1.022392       1.610856
9.6e-10        1.435441       1.02214        1.439655
1.02e-09       1.434754       1.021916       1.131531
1.09e-09       1.394288       1.022608       0.7625564
1.14e-09       1.321334       1.023459       0.5308743
1.19e-09       1.228139       1.026258       0.356751
1.28e-09       0.9859781      1.034322       0.1635102
1.34e-09       0.7964705      1.039355       0.09923321
1.45e-09       0.4516917      1.031018       0.04404722
1.52e-09       0.278742       1.005978       0.02797968
1.62e-09       0.1305678      0.9129333      0.0178986
1.76e-09       0.04778661     0.6876055      0.0139507
1.96e-09       0.01583758     0.3238773      0.006905315
2.1e-09        0.008378716    0.1379495      0.00451763
2.2e-09        0.007260459    0.07052476     0.00422121
2.3e-09        0.007383189    0.03734789     0.005892604
2.99e-09       0.002244799    0.002854999    0.005366067
8.95e-08       9.794087e-07   1.479055e-06   5.845226e-07
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time         V(typ)         V(min)         V(max)
0              3.299697       2.999372       3.599591
6.9e-10        3.300004       2.999762       3.596859
1.03e-09       3.304769       2.999785       3.653229
1.4e-09        3.341781       3.001068       3.608603
1.81e-09       3.30923        3.029187       3.587422
2.25e-09       3.301602       3.017305       3.366522
2.56e-09       3.268696       3.00433        3.281268
3.15e-09       3.103544       3.000874       2.876514
3.45e-09       3.066876       2.99585        2.731429
3.7e-09        3.000104       2.962869       2.655263
4.39e-09       2.72745        2.860298       2.51502
4.79e-09       2.623833       2.834995       2.385702
5.17e-09       2.563828       2.796055       2.241807
6.07e-09       2.476725       2.610497       1.874116
6.67e-09       2.386303       2.522409       1.631201
7.66e-09       2.189076       2.450179       1.261336
8.47e-09       2.009599       2.415277       1.023024
8.88e-09       1.916996       2.392312       0.9308057
9.95e-09       1.679965       2.307413       0.7793185
1.086e-08      1.491304       2.216113       0.707341
1.196e-08      1.289284       2.094075       0.6573035
1.3e-08        1.134378       1.973412       0.6287149
1.4e-08        1.024093       1.857954       0.6126459
1.55e-08       0.9168769      1.69315        0.5977848
1.7e-08        0.8494934      1.543746       0.588806
1.95e-08       0.78843        1.339903       0.5808427
2.2e-08        0.7607457      1.196814       0.5775436
2.5e-08        0.7441159      1.092337       0.5757882
2.85e-08       0.7343956      1.026086       0.5741391
3.35e-08       0.7287748      0.9815522      0.5721979
4.25e-08       0.7251621      0.9557789      0.5695868
8.95e-08       0.7166702      0.9389831      0.5642585
[End]
