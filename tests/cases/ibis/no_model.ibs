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
[End]
