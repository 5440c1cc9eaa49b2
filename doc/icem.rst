ICEM model
==========

``ixems icem --sample S`` builds the ICEM model of a sample, following ICEM supply-network and current-activity extraction (an 8-bit microcontroller case study): the supply-network fit of section 2, with ngspice AC sweeps in place of impedance measurements, and the internal-current de-embedding of section 3, with ngspice transients in place of bench captures. ``make icem`` runs it on cells/sample_icem_generated.toml (the generated networks and an ideal source) and then on cells/sample_icem.toml (the GPIO), and ``make check`` runs the same two commands beside the characterisation. Each sample writes build/icem/STEM.md, STEM.figures.json and, where it de-embeds, STEM.deembedding.json, named by the sample file's stem. Every deck of a pad runs on the prepared extraction in build/netlist, the netlist that the Liberty libraries, the IBIS model and signoff use.

The sweep
---------

decks/supply_ac.sp injects 1 A of AC current at the board node of a supply pair. The DC bias reaches that node through a 1 kH inductor, and a 0 V source between the node and the network probes the current that enters the network, so Z is the node voltage over the probe current and the inductor's share of the injected current does not enter it. The sweep is logarithmic with a fixed count a decade, and the deck prints the frequency and the real and imaginary parts of Z at every point. ngspice spreads floor(count x decades) + 1 points evenly from start to stop, and the flow refuses a result with any other count. echo gives six significant digits.

The network behind the probe is one of:

- a generated network or a written model, included from its file as a subcircuit of two pins;
- a supply pair of a pad. The supply pin's package lead runs from the board node, and the return pin's lead runs to ground. Every other supply pin is held at its rail through its own lead. The leads are the ``r_pkg_ohm`` and ``l_pkg_nh`` of the cell list, 0.05 ohm and 1 nH for each supply pin of sky130_fd_io__top_gpiov2. The pins are held at the levels of the driver state, and the latch nodes start from a power-up record at the same levels (decks/power_up.sp). At the operating point each latch node must stay within 10% of the swing of its recorded level. PAD is left open.

Every other supply has its own lead because the die's capacitance to those supplies is a return path. With only VDDIO and VSSIO on leads and the other supplies ideal, the inductive band of the same pad gave 0.90 nH instead of the 2 nH of the two leads.

The three-band fit
------------------

src/icem/rlc_fit splits the sweep by the phase of Z:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - band
     - points
     - value
   * - capacitive
     - phase below -80 degrees
     - C, the median of 1/(omega |Z|)
   * - resistive minimum
     - the least |Z| (the lower frequency of two equal), not the first or last point of the sweep
     - R, the real part of Z there
   * - inductive
     - phase above +80 degrees
     - L, the median of |Z|/omega

A band with fewer than five points fails the fit, and the message names each short band with its count. A point exactly at -80 or +80 degrees belongs to neither band.

The fitted R, L and C are written as a series subcircuit between the supply and its return into build/icem/fit/MODEL.sp. ngspice then sweeps that file in the same deck over the same points, and the result is compared with the transistor sweep at every point, as the complex error \|Z_model - Z\|/\|Z\| and the magnitude error (\|Z_model\| - \|Z\|)/\|Z\|, each within 10%. The comparison reads the written file, never the fit's values in memory. A model that holds at every point is copied into build/icem/CELL.sp. A model that misses at any point is left out of that file and must be named by a row of signoff/pending, which holds its figures. The sweep band is the whole sweep and is never narrowed to make a model pass.

build/icem/CELL.json holds every model's R, L and C, its bands, its resistive minimum, its worst errors and the errors at every point. build/icem/STEM.md gives the same per model with a plot of \|Z\| and phase against frequency (MODEL.svg, the transistor sweep solid and the model dashed).

Generated networks
------------------

The first four [[network]] entries of cells/sample_icem_generated.toml are series R, L and C networks of known values. ``make icem-networks`` (``ixems icem-networks``) writes each into tests/cases/icem, and ``ixems icem`` fails a network whose committed file differs from what the generator writes. Each is swept three decades either side of its resonance at 20 points a decade and fitted back, within 5% of each value. The networks that the de-embedding uses as Z1 (a series R and L) and Z2 (a series R and C) are fitted back the same way, in their own form, about their corner frequency.

Results of ``ixems icem`` on the code of commit 90aad61, where these networks stood in cells/sample_icem.toml before they moved to cells/sample_icem_generated.toml (the clean-clone CI run of d57991c gave the same figures):

.. list-table::
   :header-rows: 1
   :widths: 20 27 27 26

   * - network
     - R
     - L
     - C
   * - rlc_10n
     - 0.1 ohm, 0.0%
     - 1 nH, fitted 0.99962 nH (-0.038%)
     - 10 nF, fitted 10.0038 nF (+0.038%)
   * - rlc_100p
     - 1 ohm, 0.0%
     - 5 nH, fitted 4.99688 nH (-0.062%)
     - 100 pF, fitted 100.062 pF (+0.062%)
   * - rlc_1u
     - 10 mohm, 0.0%
     - 0.2 nH, fitted 0.199967 nH (-0.017%)
     - 1 uF, fitted 1.00017 uF (+0.017%)
   * - rlc_close_bands
     - 0.5 ohm, 0.0%
     - 1 nH, fitted 0.999722 nH (-0.028%)
     - 1 nF, fitted 1.00028 nF (+0.028%)

The real part of a series R, L and C is R at every frequency, so R comes back exactly. rlc_close_bands has a Q of 2, so its capacitive band ends about a decade below the start of its inductive one. In the CI run of d57991c the four networks of the de-embedding (source_z1, source_z2, board_z1 and die_z2) came back within 0.009% of their L or C, and R exactly.

The GPIO supply pair
--------------------

The sample fits the VDDIO/VSSIO pair of sky130_fd_io__top_gpiov2 at tt, from 1 MHz to 20 GHz at 20 points a decade, with the driver off (tri_state) and with PAD driven high (push_pull_fast, OUT high). Results of the same run, which the clean-clone CI run of d57991c repeated to the last printed digit (results/icem holds its report):

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - quantity
     - driver off
     - PAD driven high
   * - C (capacitive band)
     - 3.32 pF (1 MHz to 1.12 GHz, 62 points)
     - 4.51 pF (1 to 563 MHz, 56 points)
   * - R (resistive minimum)
     - 7.65 ohm at 3.17 GHz
     - 7.63 ohm at 2.00 GHz
   * - L (inductive band)
     - 1.008 nH (7.09 to 20 GHz, 10 points)
     - 1.019 nH (7.09 to 20 GHz, 9 points)
   * - worst complex error
     - 63.0% at 2.24 GHz
     - 43.5% at 2.82 GHz
   * - worst magnitude error
     - -45.4% at 2.82 GHz
     - -38.3% at 2.52 GHz
   * - points over 10%
     - 19, between 1.59 and 20 GHz
     - 25, from 1 to 3.16 MHz and between 2.24 and 20 GHz

Neither model holds 10%, so build/icem/sky130_fd_io__top_gpiov2.sp holds no subcircuit and the row ixems:icem:fit_gpio of signoff/pending gives these figures. With the driver off the model holds within 4.2% up to 1.12 GHz. The real part of Z is spread over frequency (11.6 ohm at 10 MHz, 6.7 ohm at 1 GHz and 8.7 ohm at 10 GHz), and the leads of the other supplies add resonances between 1.6 and 6.3 GHz, which three elements cannot follow. With PAD driven high the capacitance seen through the driver also falls with frequency, from 5.0 pF at 1 MHz to the band's median of 4.51 pF, which costs up to 11.5% at the bottom of the sweep. A richer model, such as the die's resistance as a ladder, was not tried.

The two sweeps and the two model sweeps cost about 74 s of CPU in all, most of it the two power-up records and the two operating points of the extraction. In CI the GPIO's whole ICEM sample, with its bank, took 236 s of CPU (the note CI budget).

Internal-current de-embedding
-----------------------------

decks/bank_switch.sp places the current to be found behind the networks of the paper's test set-up:

- the supply, the sense resistor Rm and Z1 (the package and board path) in series to the die node;
- Z2 (the on-die network) from the die node to ground;
- a 0 V source from the die node to the bank, whose current is the probed Iint, while Rm's current is Iext.

The bank is either N copies of a pad in a driven mode, whose data inputs share one square wave and whose PADs each drive their own load, with every pad's VDDIO pin on the probe's node, or an ideal current source of a trapezoid once a period. The first edge comes 10 ns after the start, once the power-up has ended, and the first period is left to the start-up. The transient's largest step is the resampling step, and the deck prints Iext and Iint at every step from ngspice's linearize, so no sample is interpolated across more than one step.

Z1 and Z2 come from separate sweeps with decks/supply_ac.sp, Z1 from its supply end with its die end shorted and Z2 from the die node with the external path open, each from 1 MHz to four times the bandwidth. Z1 is fitted as a series R and L. Z2 is fitted as a series R and C, or as a series R, L and C where its sweep holds an inductive band of five points. One three-band fit of the whole path cannot serve, because Z1 has no capacitive band and Z2 no inductive one.

Rm is sized by the rule below, and the bank runs again only when the drop misses:

1. Rm = 90 mV over N times one pad's VDDIO peak. A bank of pads takes the larger of the two peaks of the IBIS model's V-t decks into 50 ohm at its corner (to ground and to VDDIO), from the cache once the IBIS model has run. The ideal source takes its own peak.
2. The bank runs, and the drop over Rm (its largest current after the first edge times Rm) must stay under 100 mV.
3. Where it does not, Rm becomes 90 mV over that current and the bank runs again. A third run whose drop misses fails the de-embedding.

The last whole number of periods after the start-up is resampled at the step, and src/icem/fft (radix-2, and Bluestein for other lengths) gives the spectrum of Iext. Kz(f) = 1 + (Rm + Z1(f)) Y2(f), which is (Rm + Z1 + Z2) / Z2 written so that it stays 1 at DC, where Z2 is open, multiplies it up to the bandwidth (5 GHz), and every component above is set to zero. The inverse FFT gives Iint. The probed current is limited to the same bandwidth the same way, and the worst difference over the window, over the probe's peak, must be within 5%.

Results of ``ixems icem`` on both samples on the code of commit d08f7de, outside CI, which the clean-clone CI run of d57991c repeated to the last printed digit:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - quantity
     - ideal source
     - GPIO bank
   * - source
     - trapezoid of 100 mA, 0.5 ns edges, 4 ns top, every 20 ns
     - 2 x sky130_fd_io__top_gpiov2 in push_pull_fast at tt, each PAD into 10 pF, OUT a 20 ns square wave
   * - Z1 (fitted)
     - 0.1 ohm and 2.0001 nH
     - 0.15 ohm and 3.0001 nH
   * - Z2 (fitted)
     - 0.2 ohm and 1.9996 nF
     - 0.5 ohm and 0.99975 nF
   * - Rm and bank runs
     - 0.9 ohm, one run, drop 84.0 mV
     - 1.419 ohm from one pad's peak of 31.7 mA, one run, drop 29.2 mV
   * - internal peak (probe)
     - 100 mA (101.0 mA within 5 GHz)
     - 31.66 mA
   * - external peak
     - 93.29 mA
     - 20.54 mA
   * - worst Iint error over the peak
     - 1.28%
     - 0.88%

The drop of the GPIO bank is a third of the target, because Z2 delivers the fast part of the current and Rm only sees what passes Z1. The ideal source's edges are sharper than the pads', so more of its spectrum lies near the bandwidth, where Kz is largest.

The fault of the specification, Z1 and Z2 exchanged in Kz, is tests/faults/z1_z2_swapped.patch ([[fault]] icem_z1_z2_exchanged of signoff/pads.toml). Its command, ``make icem-generated``, de-embeds the ideal source, and the exchanged Kz divides by Z1 where Z2 belongs, so it is infinite at DC and the figure is NaN, which fails.
