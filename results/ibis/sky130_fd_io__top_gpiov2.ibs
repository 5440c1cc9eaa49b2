[IBIS Ver]           5.0
[File Name]          sky130_fd_io__top_gpiov2.ibs
[File Rev]           1.0
[Source]
ixems ibis --sample cells/sample_ibis.toml, ngspice on the extracted netlist
[Notes]
gpiov2_pp_fast gpiov2_pp_fast_tt_iv_high: the ramp's two directions lie at most
0.82322 mA apart, at 4.25 V
gpiov2_pp_fast gpiov2_pp_fast_tt_iv_low: the ramp's two directions lie at most
3.988 mA apart, at -2.625 V
gpiov2_pp_fast gpiov2_pp_fast_tt_iv_tri: the ramp's two directions lie at most
0.071383025 mA apart, at 1.25 V
gpiov2_pp_fast gpiov2_pp_fast_ss_iv_high: the ramp's two directions lie at most
0.96593 mA apart, at 3.85 V
gpiov2_pp_fast gpiov2_pp_fast_ss_iv_low: the ramp's two directions lie at most
4.189 mA apart, at -2.3 V
gpiov2_pp_fast gpiov2_pp_fast_ss_iv_tri: the ramp's two directions lie at most
0.02606 mA apart, at 3.925 V
gpiov2_pp_fast gpiov2_pp_fast_ff_3v6_iv_high: the ramp's two directions lie at
most 0.61418 mA apart, at 4.575 V
gpiov2_pp_fast gpiov2_pp_fast_ff_3v6_iv_low: the ramp's two directions lie at
most 3.504 mA apart, at -2.975 V
gpiov2_pp_fast gpiov2_pp_fast_ff_3v6_iv_tri: the ramp's two directions lie at
most 0.10521133 mA apart, at 1.325 V
gpiov2_pp_fast [Pulldown] 24 rows from 397 sweep points; worst error between
rows 1.96852528 mA (2.34657686% of the current there, 93.8630745% of its
allowance, placed at 50% of the I-V limit) at 0.925 V in the max column
gpiov2_pp_fast [Pullup] 24 rows from 397 sweep points; worst error between rows
0.6822075 mA (2.26265516% of the current there, 90.5062063% of its allowance,
placed at 50% of the I-V limit) at -1.325 V in the max column
gpiov2_pp_fast [GND Clamp] 24 rows from 265 sweep points; worst error between
rows 1.9841425 mA (1.95296152% of the current there, 78.1184607% of its
allowance, placed at 50% of the I-V limit) at -0.95 V in the max column
gpiov2_pp_fast [POWER Clamp] 24 rows from 133 sweep points; worst error between
rows 0.1814405 mA (11.4423473% of the current there, 72.5762% of its allowance,
placed at 50% of the I-V limit) at -0.8 V in the min column
Rising Waveform to ground: 30 points from 1356 samples; worst error between
points 16.446999 mV at 7.07 ns in the min column
Rising Waveform to VDDIO: 27 points from 1356 samples; worst error between
points 14.681 mV at 1.45 ns in the typ column
Falling Waveform to ground: 22 points from 1356 samples; worst error between
points 14.69875 mV at 0.59 ns in the max column
Falling Waveform to VDDIO: 32 points from 1356 samples; worst error between
points 13.1643729 mV at 2.92 ns in the typ column
gpiov2_pp_fast at tt: VDDIO current peak 31.37696 mA over the four V-t edges
gpiov2_pp_fast at ss: VDDIO current peak 22.77073 mA over the four V-t edges
gpiov2_pp_fast at ff_3v6: VDDIO current peak 42.99828 mA over the four V-t edges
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
Vinl = 1.241467
Vinh = 1.864355
Vmeas = 1.65
Cref = 0
Rref = 50
Vref = 0
| variable     typ            min            max
C_comp         1.95749e-12    2.000886e-12   1.915516e-12
[Temperature Range]  25             100            -40
[Voltage Range]      3.3            3              3.6
[Pulldown]
| Voltage      I(typ)         I(min)         I(max)
-3.3           -0.0783105     NA             -0.1002755
-3             -0.0777215     -0.057344      -0.099033
-1.8           -0.070311      -0.050869      -0.091446
-1.025         -0.0596691     -0.04169385    -0.08117535
-0.95          -0.05869835    -0.04065365    -0.0818894
-0.875         -0.0584818     -0.0397204     -0.08775103
-0.825         -0.05939363    -0.03918005    -0.09305771
-0.775         -0.06164365    -0.03877415    -0.09221351
-0.7           -0.06323931    -0.03875054    -0.08609653
-0.625         -0.05864968    -0.03911649    -0.07840283
-0.55          -0.05216785    -0.03684476    -0.06971547
-0.125         -0.01217461    -0.008509266   -0.01665583
0.1            0.009446437    0.006531694    0.01304727
0.2            0.01813081     0.01251896     0.02507439
0.375          0.03159096     0.02175464     0.04378304
0.55           0.04297033     0.02950626     0.05966366
0.75           0.05355044     0.03666701     0.0743813
1.125          0.06598086     0.04530272     0.09053717
1.45           0.0706063      0.04883676     0.09575018
2.1            0.0746798      0.05208116     0.1003081
3.65           0.07954388     0.05572032     0.1058686
5.225          0.08126675     0.05594835     0.1097093
6              0.0861895      0.060217       0.1170962
6.6            0.097528       NA             0.1320245
[Pullup]
| Voltage      I(typ)         I(min)         I(max)
-3.3           0.027338       NA             0.035409
-3             0.026515       0.020204       0.034226
-1.775         0.0226047      0.01712435     0.0292835
-1.4           0.02211175     0.0162352      0.02924785
-1.25          0.02302325     0.01622055     0.03241806
-1.2           0.0238786      0.01636295     0.03566941
-1.1           0.02771142     0.01712848     0.04609423
-1.05          0.03070919     0.01791674     0.04721099
-0.975         0.03287211     0.019776       0.04471993
-0.9           0.03122337     0.02145039     0.04119247
-0.825         0.02830087     0.02096484     0.03721194
-0.625         0.0199069      0.01501683     0.0264581
-0.375         0.01141411     0.008516283    0.01538675
0.025          -0.0007228969  -0.0005281662  -0.0009965009
0.225          -0.006127323   -0.004469622   -0.008455885
0.425          -0.01088289    -0.007925202   -0.01503781
0.7            -0.01642832    -0.01193189    -0.02274766
0.95           -0.02053679    -0.01486771    -0.02849991
1.25           -0.02434528    -0.01752436    -0.03382775
2.05           -0.02951718    -0.02126447    -0.04057641
3.225          -0.03369708    -0.024368      -0.04583625
3.85           -0.03541484    -0.025031      -0.04806984
6              -0.035416      -0.023813      -0.0506985
6.6            -0.0358775     NA             -0.05158
[GND Clamp]
| Voltage      I(typ)         I(min)         I(max)
-3.3           -3.19731       NA             -3.122354
-3             -2.804375      -2.901931      -2.726808
-1.325         -0.6424558     -0.7568763     -0.5471153
-1.025         -0.2783461     -0.3932599     -0.1828539
-0.925         -0.1660794     -0.2781783     -0.07715634
-0.9           -0.1396876     -0.2502902     -0.05497642
-0.875         -0.1143403     -0.2228712     -0.03622207
-0.85          -0.09036935    -0.1960162     -0.02197398
-0.825         -0.06820377    -0.1698434     -0.01287513
-0.8           -0.04850791    -0.1444954     -0.008173192
-0.775         -0.03198186    -0.1201774     -0.005768508
-0.75          -0.01943788    -0.09715649    -0.004299092
-0.725         -0.01096765    -0.075819      -0.00319612
-0.7           -0.006004541   -0.05657548    -0.002279537
-0.675         -0.003288046   -0.03993038    -0.001523094
-0.65          -0.001846899   -0.0263791     -0.0009407881
-0.625         -0.001043611   -0.01627857    -0.0005334048
-0.6           -0.0005883753  -0.009430656   -0.0002773383
-0.575         -0.0003243415  -0.005191691   -0.0001357658
-0.55          -0.0001763074  -0.002763754   -6.465515e-05
-0.525         -9.397623e-05  -0.001448098   -2.985239e-05
-0.5           -4.992817e-05  -0.0007595119  -1.351647e-05
-0.45          -1.380085e-05  -0.0002069869  -2.755445e-06
3.3            1.499e-08      1.227005e-07   -2.66e-09
[POWER Clamp]
| Voltage      I(typ)         I(min)         I(max)
-3.3           1.681486       NA             1.650883
-3             1.44629        1.497767       1.413858
-1.5           0.2948572      0.35744        0.2509302
-1.275         0.1372224      0.1995226      0.09315082
-1.2           0.08959259     0.150075       0.04827558
-1.175         0.07481693     0.1341869      0.03550365
-1.15          0.06082442     0.1186887      0.02449232
-1.125         0.04782628     0.1036444      0.0157018
-1.1           0.03606352     0.08914273     0.009443564
-1.075         0.02587496     0.0752828      0.005574881
-1.05          0.0175039      0.0622072      0.003425918
-1.025         0.01119671     0.05007591     0.002285731
-1             0.006807054    0.03908445     0.001650491
-0.975         0.004057589    0.02941601     0.0012566
-0.95          0.002420389    0.02125263     0.0009853377
-0.925         0.001501804    0.01472704     0.0007818188
-0.9           0.0009778163   0.009812628    0.0006221975
-0.875         0.0006791648   0.006327976    0.0004950163
-0.85          0.0004978531   0.003990544    0.0003929444
-0.825         0.0003842964   0.002501315    0.0003111466
-0.775         0.0002502133   0.001032952    0.0001873915
-0.725         0.0001484081   0.0004720936   8.883189e-05
-0.575         8.731838e-06   4.018111e-05   1.841927e-06
-8.881784e-16  1.499e-08      5.4564e-08     1.405e-09
[Ramp]
| variable typ                    min                    max
dV/dt_r    0.848823/2.046832e-09  0.6117665/2.771067e-09 1.144636/6.38536e-09
dV/dt_f    1.549818/8.085624e-09  1.236233/1.314022e-08  1.821196/4.960979e-09
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time         V(typ)         V(min)         V(max)
0              0.000538083    0.0009022391   0.000244064
7.2e-10        0.0003437598   0.0006935615   0.0005820812
1.24e-09       -0.01624973    0.001102306    -0.05330234
1.46e-09       -0.03678662    -0.001833317   -0.008479299
1.64e-09       -0.03168282    -0.01256303    -0.002316761
1.73e-09       -0.01800127    -0.01876852    0.05257068
1.88e-09       -0.005061604   -0.03042448    0.2166733
1.95e-09       -0.00165107    -0.03307535    0.2652419
2.07e-09       0.0004011361   -0.02613537    0.3022043
2.27e-09       0.002969731    -0.009484109   0.311234
2.52e-09       0.1477572      -0.001910216   0.3147538
2.72e-09       0.2314395      0.000162766    0.4083411
2.91e-09       0.2515538      0.0009768239   0.5884769
3.18e-09       0.251399       -0.001280505   0.8973762
3.41e-09       0.2511143      0.05682458     1.12367
3.62e-09       0.2944638      0.1340939      1.277561
3.82e-09       0.3816773      0.176973       1.371857
4.11e-09       0.5583943      0.1954016      1.420469
4.71e-09       0.891609       0.1951359      1.439789
5.07e-09       1.023837       0.2127547      1.447697
5.49e-09       1.113932       0.3037701      1.456776
5.91e-09       1.155841       0.4338618      1.465579
6.58e-09       1.177516       0.6235098      1.479176
7.57e-09       1.188948       0.7961953      1.498554
8.88e-09       1.199384       0.8860934      1.523099
1.097e-08      1.213739       0.9281536      1.559938
2.4e-08        1.283568       0.9595594      1.731249
3.9e-08        1.339122       0.9800171      1.832626
5.85e-08       1.382974       0.9999765      1.885701
8.95e-08       1.415243       1.020513       1.90797
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time         V(typ)         V(min)         V(max)
0              0.7167047      0.939011       0.5643057
7.9e-10        0.7163709      0.9385745      0.5613077
8.7e-10        0.7151744      0.9385989      0.6016153
9.1e-10        0.7137549      0.9386246      0.6533352
9.6e-10        0.7110593      0.9386963      0.7678522
1.02e-09       0.7095575      0.9387929      1.016812
1.08e-09       0.7199085      0.9389119      1.401796
1.13e-09       0.7452741      0.938688       1.795965
1.18e-09       0.7939247      0.9382349      2.230778
1.24e-09       0.8957373      0.9362344      2.735052
1.28e-09       1.009751       0.9343873      2.988913
1.32e-09       1.129836       0.9319049      3.156669
1.39e-09       1.424477       0.9277101      3.332182
1.51e-09       2.051021       0.941159       3.475778
1.61e-09       2.589281       1.00267        3.530521
1.65e-09       2.772943       1.049089       3.544149
1.7e-09        2.938769       1.121656       3.558318
1.76e-09       3.064954       1.229732       3.571676
1.82e-09       3.137039       1.378661       3.580979
2e-09          3.244233       1.889098       3.593222
2.23e-09       3.280141       2.581709       3.592773
2.32e-09       3.284109       2.766086       3.589828
2.37e-09       3.286682       2.829883       3.588465
2.48e-09       3.291475       2.908217       3.585448
2.63e-09       3.295404       2.959014       3.582711
2.99e-09       3.296276       2.993297       3.586702
8.95e-08       3.299994       2.999993       3.599998
[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time         V(typ)         V(min)         V(max)
0              1.415693       1.020856       1.908334
7.6e-10        1.417563       1.022892       1.930393
8.1e-10        1.419077       1.022852       1.896679
8.6e-10        1.423979       1.022699       1.806462
9.2e-10        1.432784       1.022392       1.611536
9.6e-10        1.436717       1.02214        1.439584
1.04e-09       1.427838       1.021904       1.023592
1.1e-09        1.381194       1.022749       0.713879
1.15e-09       1.303591       1.024019       0.4908652
1.2e-09        1.203868       1.026817       0.3261367
1.28e-09       0.9823764      1.034322       0.1647109
1.34e-09       0.7909541      1.039355       0.1000978
1.46e-09       0.4194837      1.027441       0.04154187
1.56e-09       0.2069023      0.96915        0.02227158
1.62e-09       0.1392911      0.9129331      0.01796447
1.72e-09       0.06209738     0.7619452      0.01501227
1.96e-09       0.01586868     0.3238771      0.006880569
2.1e-09        0.008219609    0.1379494      0.004474677
2.2e-09        0.006995358    0.07052473     0.004183275
2.3e-09        0.007113234    0.03734791     0.005908296
2.99e-09       0.002203023    0.002855061    0.005362313
8.95e-08       9.775953e-07   1.479083e-06   5.846025e-07
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time         V(typ)         V(min)         V(max)
0              3.299697       2.999372       3.599585
6.9e-10        3.300004       2.999762       3.596848
1.04e-09       3.306204       2.999766       3.653306
1.4e-09        3.34184        3.001068       3.608628
1.81e-09       3.30924        3.029187       3.587601
2.25e-09       3.301505       3.017305       3.366087
2.56e-09       3.269706       3.00433        3.281091
3.15e-09       3.103992       3.000874       2.87667
3.45e-09       3.067338       2.99585        2.73151
3.72e-09       2.992601       2.959323       2.650544
4.32e-09       2.750729       2.867059       2.533525
4.73e-09       2.636525       2.837999       2.407179
5.17e-09       2.563928       2.796036       2.241967
6.07e-09       2.476798       2.610475       1.87429
6.67e-09       2.38645        2.522395       1.63137
7.66e-09       2.189281       2.450174       1.261487
8.47e-09       2.009811       2.415272       1.02313
8.89e-09       1.914953       2.391659       0.9290861
9.95e-09       1.68017        2.307403       0.7793491
1.085e-08      1.493483       2.217161       0.7079662
1.195e-08      1.291129       2.095205       0.6576619
1.3e-08        1.134557       1.973399       0.6287241
1.4e-08        1.024211       1.857941       0.6126522
1.55e-08       0.9169546      1.693138       0.5977889
1.7e-08        0.8495425      1.543736       0.5888088
1.95e-08       0.7884554      1.339895       0.5808445
2.2e-08        0.7607482      1.196809       0.577545
2.5e-08        0.7441136      1.092334       0.5757893
2.85e-08       0.7343904      1.026084       0.5741401
3.35e-08       0.7287667      0.9815516      0.5721988
4.25e-08       0.7251546      0.9557788      0.5695874
8.95e-08       0.7166674      0.9389831      0.5642587
[End]
