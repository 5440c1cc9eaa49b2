ICEM supply-network fit
=======================

``ixems icem --sample S`` builds the supply-network part of the ICEM model, following ICEM supply-network and current-activity extraction (an 8-bit microcontroller case study), section 2, with ngspice AC sweeps in place of impedance measurements. ``make icem`` runs it on cells/sample_icem.toml, and ``make check`` runs the same command beside the characterisation. Every deck of a pad runs on the prepared extraction in build/netlist, the netlist that the Liberty libraries, the IBIS model and signoff use.

The sweep
---------

decks/supply_ac.sp injects 1 A of AC current at the board node of a supply pair. The DC bias reaches that node through a 1 kH inductor, and a 0 V source between the node and the network probes the current that enters the network, so Z is the node voltage over the probe current and the inductor's share of the injected current does not enter it. The sweep is logarithmic with a fixed count a decade, and the deck prints the frequency and the real and imaginary parts of Z at every point. ngspice spreads floor(count x decades) + 1 points evenly from start to stop, and the flow refuses a result with any other count. echo gives six significant digits.

The network behind the probe is one of:

- a generated network or a written model, included from its file as a subcircuit of two pins;
- a pad's supply pair. The supply's package lead runs from the board node to the supply pin and the return's lead from the return pin to ground, while every other supply sits at its rail through its own lead. The lead values are the cell list's ``r_pkg_ohm`` and ``l_pkg_nh`` (0.05 ohm and 1 nH for every supply pin of gpiov2). The pins are held at the state's levels, the latch nodes start from a power-up record of the same levels (decks/power_up.sp, as for every DC and AC deck of the IBIS model) and must stay within 10% of the swing of it at the operating point, and PAD is left open.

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

build/icem/CELL.json holds every model's R, L and C, its bands, its resistive minimum, its worst errors and the errors at every point. build/icem/report.md gives the same per model with a plot of \|Z\| and phase against frequency (MODEL.svg, the transistor sweep solid and the model dashed).

Generated networks
------------------

The four [[network]] entries of cells/sample_icem.toml are series R, L and C networks of known values. ``ixems icem-networks`` writes each into tests/cases/icem, and ``ixems icem`` fails a network whose committed file differs from what the generator writes. Each is swept three decades either side of its resonance at 20 points a decade and fitted back, within 5% of each value.

Results of ``ixems icem --sample cells/sample_icem.toml`` on the code of commit 90aad61:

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

The real part of a series R, L and C is R at every frequency, so R comes back exactly. rlc_close_bands has a Q of 2, so its capacitive band ends about a decade below the start of its inductive one.

The GPIO supply pair
--------------------

The sample fits the VDDIO/VSSIO pair of sky130_fd_io__top_gpiov2 at tt, from 1 MHz to 20 GHz at 20 points a decade, with the driver off (tri_state) and with PAD driven high (push_pull_fast, OUT high). Results of the same run:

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

The two sweeps and the two model sweeps cost about 74 s of CPU in all, most of it the two power-up records and the two operating points of the extraction.
