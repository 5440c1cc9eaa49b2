[IBIS Ver]           5.0
[File Name]          sky130_fd_io__top_gpiov2_cold.ibs
[File Rev]           1.0
[Source]
ixems ibis --sample cells/sample_ibis_cold.toml, ngspice on the extracted
netlist; extrapolated below the models' validated temperature range, see [Notes]
[Notes]
extrapolated: the typ column of gpiov2_pp_fast comes from corner cold at -55 C,
outside the models' -40 C to 125 C, so its every table is extrapolated
gpiov2_pp_fast gpiov2_pp_fast_cold_iv_high: the ramp's two directions lie at
most 0.60449 mA apart, at 4.6 V
gpiov2_pp_fast gpiov2_pp_fast_cold_iv_low: the ramp's two directions lie at most
3.393 mA apart, at -2.975 V
gpiov2_pp_fast gpiov2_pp_fast_cold_iv_tri: the ramp's two directions lie at most
0.06526 mA apart, at 4.775 V
gpiov2_pp_fast [Pulldown] 18 rows from 433 sweep points; worst error between
rows 1.49990579 mA (2.47696175% of the current there, 99.0784698% of its
allowance, placed at 50% of the I-V limit) at 0.525 V in the typ column
gpiov2_pp_fast [Pullup] 21 rows from 433 sweep points; worst error between rows
1.17272694 mA (2.28023904% of the current there, 91.2095616% of its allowance,
placed at 50% of the I-V limit) at 4.575 V in the typ column
gpiov2_pp_fast [GND Clamp] 15 rows from 289 sweep points; worst error between
rows 0.186100037 mA (13846.6259% of the current there, 74.4400149% of its
allowance, placed at 50% of the I-V limit) at -0.45 V in the typ column
gpiov2_pp_fast [POWER Clamp] 14 rows from 145 sweep points; worst error between
rows 0.232155833 mA (12.3597397% of the current there, 92.8623333% of its
allowance, placed at 50% of the I-V limit) at -1.025 V in the typ column
Rising Waveform to ground: 19 points from 724 samples; worst error between
points 17.7125574 mV at 1.4 ns in the typ column
Rising Waveform to VDDIO: 17 points from 724 samples; worst error between points
13.7936667 mV at 1.03 ns in the typ column
Falling Waveform to ground: 14 points from 724 samples; worst error between
points 15.8645149 mV at 5.04 ns in the typ column
Falling Waveform to VDDIO: 19 points from 724 samples; worst error between
points 16.6312 mV at 2.56 ns in the typ column
gpiov2_pp_fast at cold: VDDIO current peak 43.47003 mA over the four V-t edges
[Component]          sky130_fd_io__top_gpiov2
[Manufacturer]       SkyWater sky130_fd_io, characterised by IXEMS
[Package]
| variable     typ            min            max
R_pkg          0.05           NA             NA
L_pkg          1e-09          NA             NA
C_pkg          5e-13          NA             NA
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
Vinl = 1.314524
Vinh = 1.961795
Vmeas = 1.8
Cref = 0
Rref = 50
Vref = 0
| variable     typ            min            max
C_comp         1.913856e-12   NA             NA
[Temperature Range]  -55            NA             NA
[Voltage Range]      3.6            NA             NA
[Pulldown]
| Voltage      I(typ)         I(min)         I(max)
-3.6           -0.1035975     NA             NA
-2.025         -0.096351      NA             NA
-1.05          -0.0853929     NA             NA
-0.95          -0.08732588    NA             NA
-0.85          -0.09908725    NA             NA
-0.8           -0.09874867    NA             NA
-0.65          -0.08514393    NA             NA
-0.5           -0.06689503    NA             NA
-0.125         -0.01756554    NA             NA
0.1            0.01377354     NA             NA
0.2            0.02645141     NA             NA
0.375          0.04612519     NA             NA
0.725          0.07629323     NA             NA
1.075          0.09259524     NA             NA
1.975          0.1026046      NA             NA
5.725          0.1165823      NA             NA
6.525          0.1337725      NA             NA
7.2            0.166757       NA             NA
[Pullup]
| Voltage      I(typ)         I(min)         I(max)
-3.6           0.038252       NA             NA
-1.825         0.0309288      NA             NA
-1.45          0.0305042      NA             NA
-1.35          0.0314569      NA             NA
-1.275         0.0335725      NA             NA
-1.225         0.03672047     NA             NA
-1.125         0.04858004     NA             NA
-1.075         0.05050207     NA             NA
-0.925         0.04449994     NA             NA
-0.65          0.02906701     NA             NA
-0.4           0.01732583     NA             NA
0.025          -0.001053367   NA             NA
0.225          -0.008924283   NA             NA
0.425          -0.01584468    NA             NA
0.725          -0.02456545    NA             NA
1              -0.03092917    NA             NA
1.275          -0.03562046    NA             NA
2.05           -0.04189759    NA             NA
3.725          -0.04904761    NA             NA
6.4            -0.0528545     NA             NA
7.2            -0.05598       NA             NA
[GND Clamp]
| Voltage      I(typ)         I(min)         I(max)
-3.6           -3.501663      NA             NA
-1.25          -0.4314929     NA             NA
-1.05          -0.1896728     NA             NA
-0.975         -0.106838      NA             NA
-0.925         -0.05869221    NA             NA
-0.9           -0.0388047     NA             NA
-0.875         -0.02359759    NA             NA
-0.85          -0.01391285    NA             NA
-0.825         -0.008873504   NA             NA
-0.8           -0.006475283   NA             NA
-0.75          -0.003924731   NA             NA
-0.7           -0.002032979   NA             NA
-0.65          -0.0007571109  NA             NA
-0.6           -0.0001943865  NA             NA
3.6            8.25e-10       NA             NA
[POWER Clamp]
| Voltage      I(typ)         I(min)         I(max)
-3.6           1.88339        NA             NA
-1.575         0.2981281      NA             NA
-1.325         0.1174397      NA             NA
-1.25          0.06879802     NA             NA
-1.2           0.04041033     NA             NA
-1.175         0.02836251     NA             NA
-1.15          0.01845215     NA             NA
-1.125         0.01115396     NA             NA
-1.1           0.006497355    NA             NA
-1.075         0.003934966    NA             NA
-1.05          0.002602404    NA             NA
-0.975         0.00112663     NA             NA
-0.8           0.0002002625   NA             NA
-1.287859e-14  8.25e-10       NA             NA
[Ramp]
| variable typ                    min                    max
dV/dt_r    1.155127/2.763997e-09  NA                     NA
dV/dt_f    1.837035/4.675857e-09  NA                     NA
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0
| time         V(typ)         V(min)         V(max)
0              0.0004045682   NA             NA
6.9e-10        0.001025079    NA             NA
1.17e-09       -0.05534159    NA             NA
1.59e-09       -0.0001867378  NA             NA
1.67e-09       0.05134749     NA             NA
1.81e-09       0.2147471      NA             NA
1.92e-09       0.2861939      NA             NA
2.05e-09       0.3134746      NA             NA
2.42e-09       0.3203436      NA             NA
2.61e-09       0.4202229      NA             NA
2.72e-09       0.5264629      NA             NA
3.21e-09       1.116147       NA             NA
3.52e-09       1.367477       NA             NA
3.81e-09       1.479368       NA             NA
4.12e-09       1.510362       NA             NA
1.24e-08       1.671612       NA             NA
2.24e-08       1.796958       NA             NA
3.39e-08       1.878254       NA             NA
4.79e-08       1.925616       NA             NA
[Rising Waveform]
R_fixture = 50
V_fixture = 3.6
| time         V(typ)         V(min)         V(max)
0              0.5378988      NA             NA
7.6e-10        0.5342124      NA             NA
8.3e-10        0.5629519      NA             NA
8.8e-10        0.6206505      NA             NA
9.3e-10        0.7352285      NA             NA
9.8e-10        0.9313265      NA             NA
1.02e-09       1.173794       NA             NA
1.08e-09       1.63221        NA             NA
1.2e-09        2.705143       NA             NA
1.23e-09       2.911274       NA             NA
1.26e-09       3.062359       NA             NA
1.3e-09        3.209353       NA             NA
1.37e-09       3.359093       NA             NA
1.49e-09       3.489095       NA             NA
1.66e-09       3.559027       NA             NA
1.85e-09       3.588359       NA             NA
4.79e-08       3.599986       NA             NA
[Falling Waveform]
R_fixture = 50
V_fixture = 0
| time         V(typ)         V(min)         V(max)
0              1.926087       NA             NA
7.4e-10        1.947864       NA             NA
7.9e-10        1.907762       NA             NA
8.4e-10        1.808989       NA             NA
9e-10          1.601676       NA             NA
9.5e-10        1.362121       NA             NA
1.08e-09       0.6548228      NA             NA
1.12e-09       0.4752621      NA             NA
1.17e-09       0.3119893      NA             NA
1.24e-09       0.1712045      NA             NA
1.3e-09        0.102978       NA             NA
1.41e-09       0.04390089     NA             NA
1.58e-09       0.01832049     NA             NA
4.79e-08       2.134059e-06   NA             NA
[Falling Waveform]
R_fixture = 50
V_fixture = 3.6
| time         V(typ)         V(min)         V(max)
0              3.59958        NA             NA
7e-10          3.598569       NA             NA
1.01e-09       3.653898       NA             NA
1.75e-09       3.589338       NA             NA
2.17e-09       3.364144       NA             NA
2.46e-09       3.282012       NA             NA
2.96e-09       2.912136       NA             NA
3.26e-09       2.738533       NA             NA
3.56e-09       2.633059       NA             NA
4.16e-09       2.51446        NA             NA
4.56e-09       2.384328       NA             NA
6.4e-09        1.592141       NA             NA
7.4e-09        1.193263       NA             NA
8.4e-09        0.9044547      NA             NA
9.4e-09        0.7494903      NA             NA
1.04e-08       0.6674378      NA             NA
1.29e-08       0.5857833      NA             NA
1.69e-08       0.554016       NA             NA
4.79e-08       0.5378555      NA             NA
[End]
