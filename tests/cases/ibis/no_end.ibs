|
| An IBIS 5.0 test file in the subset that ixems reads, in the looser
| forms other tools write: scale letters and units, "=" or spaces, comments
| after values, keywords that ixems skips.
|
[IBIS Ver]   5.0
[Comment Char] |_char
[File name]  ordinary.ibs
[File Rev]   0.3
[Date]       a test input of the reader
[Source]     Test input of the reader
             on two lines.
[Notes]
First note.

Third note, after a blank one.
[Disclaimer] Not a real part.
[Copyright]  None.
[Component]  ordinary_part
[Manufacturer] nobody
[Package]
| variable   typ      min      max
R_pkg        250mOhm  200mOhm  300mOhm
L_pkg        2.5nH    NA       3nH
C_pkg        0.8pF    0.7pF    NA
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
A1     DATA         out_model   NA     NA     NA  | comment after a pin
A2     VDD          POWER       NA     NA     NA
A3     GND          GND         NA     NA     NA
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
| not read by ixems
[Model Selector] sel
out_model   the only one
[Model]      out_model
Model_type   Output
Polarity     Non-Inverting
Vinl=0.8V
Vinh = 2.0V
Vmeas= 900mV
Cref  = 10pF
Rref  = 1kOhm
Vref  = 0V
C_comp       1.5pF    1.2pF    1.8pF   | pad capacitance
[Temperature_Range] 25.0 125 -40
[Voltage Range]     1.8V  1.62V  1.98V
[Pulldown Reference] 0.0
[Pulldown]
|  voltage   I(typ)     I(min)     I(max)
   -1.8      -40.0mA    -30mA      -50mA
   0         0          0          0
   0.9       25.5mA     18.1mA     33.2mA  | middle
   1.8       40mA       NA         51mA
   3.6       44mA       31mA       5.6e-2
[PULLUP]
   -1.8      38mA       29mA       47mA
   0         0A         0A         0A
   1.8       -36mA      -27mA      -45mA
   3.6       -40mA      -29mA      -50mA
[Ramp]
R_load = 50
| variable   typ            min            max
dV/dt_r      0.54/0.12n     0.49/0.2n      0.59/80p
dV/dt_f      0.54/0.11n     NA             0.59/70p
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
C_fixture = 0
| time       V(typ)     V(min)     V(max)
0.0ns        0.0        0.0        0.0
0.5ns        0.6        0.4        0.75
1.0ns        0.9        0.81       0.99
[Falling Waveform]
R_fixture= 50
V_fixture = 1.8
V_fixture_min = 1.62
V_fixture_max = 1.98
0.0          1.8        1.62       1.98
1n           0.9        0.81       0.99
