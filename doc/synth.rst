Mapping a design onto the pads
==============================

This note covers how a small design is mapped by Yosys onto sky130_fd_io__top_gpiov2 from our Liberty library and timed by OpenSTA with the kit's sky130_fd_sc_hd library for the core. ``make synth LIB=PATH`` runs both on the pad library that it names, into build/synth, and without LIB it stops rather than choose one. ``make check`` runs them on build/lib/cold/sky130_fd_io__top_gpiov2.lib, the one library that CI writes today, once the libraries are written and beside signoff.

The design
----------

gpio_loop (synth/gpio_loop.v) has three ports. A four-bit counter runs on ``clock``. One register drives the bidirectional port ``data`` through a tri-state and another register enables it, and what ``data`` reads back is captured into a register and folded with a counter bit into the register behind the plain output ``flag``. Every register is a plain flip-flop of the hd library.

Mapping
-------

synth/map.tcl reads both libraries as cell lists, reads the design with the built-in SystemVerilog frontend and synthesises it. ``iopadmap`` then places one pad on each port: the tri-state and its enable become one pad on ``data`` (``-tinoutpad`` with ``~OE_N``, so that Yosys inserts the inverter that the active-low OE_N needs), ``flag`` gets an output pad and ``clock`` an input pad. A techmap (synth/pads.v) turns each of the three onto sky130_fd_io__top_gpiov2 in the push-pull fast mode, which is the mode of our OUT to PAD arc: DM 110, SLOW, INP_DIS, HLD_OVR, IB_MODE_SEL, VTRIP_SEL and the analog pins 0, ENABLE_VDDIO 1. The output pad holds OE_N low, the input pad holds it high with OUT low. ``dfflibmap`` and ``abc`` map the core onto the hd library without its low-power and probe cells, and ``hilomap`` puts every constant on a sky130_fd_sc_hd__conb_1.

The pins of the VDDIO, VDDA and VSWITCH domains (ENABLE_H, HLD_H_N and ENABLE_VDDA_H high, ENABLE_INP_H and ENABLE_VSWITCH_H low) take their levels from the same pad's TIE_HI_ESD and TIE_LO_ESD rather than from a core tie cell, which gives only 1.8 V. In a chip ENABLE_H and HLD_H_N would come from a power-on reset, but for static timing only the held level matters.

Yosys runs with every warning made an error. ABC prints two notes of its own into the log ("The network is combinational" and "Detected 9 multi-output cells"), which are not Yosys warnings.

synth/check_mapping.py reads the mapped netlist and fails unless every bit of every port lies on the PAD pin of exactly one sky130_fd_io__top_gpiov2 and on nothing else, every pad lies on a port, each mode pin of each pad is held at its level by a tie output, OE_N is held high on an input pad, low on an output pad and driven by the core on a bidirectional one, and each used IN and OUT reaches a core cell. A missing file, a statement that it cannot read or a name that is not declared also fails it.

Timing
------

sta/gpio_loop.tcl reads the hd library at tt (25 C, 1.80 V) and the pad library, links with black boxes refused, so that an unknown cell fails the link, and times the design at a 20 ns clock with 2 ns of board delay on each side and 5 pF on each output pad. The pad library has no PAD to IN arc yet (signoff/pending, ixems:liberty:pad_in), so the board's clock on ``clock`` cannot reach the core. The core clock is therefore defined at the clock pad's IN pin, in phase with the board's, and the read-back of ``data`` is given its 2 ns at the data pad's IN pin as well as at the port. The corners are mixed: the pad library is at cold and the core library at tt, the only hd library named for this flow.

sta/check_sta.py runs the script and fails on a non-zero exit, a run over 300 s, any line holding Warning or Error, a violated slack, a missing or reordered report section, or a section without the paths it must report. The OE_N to PAD section must report a path whenever the pad library holds an arc from OE_N (three_state_enable or three_state_disable), and none otherwise.

Our three_state_disable arc is written with zero scalar transitions, as the kit writes it, since a released driver gives PAD no edge of its own (Liberty characterisation of the pads, The disable arc). A library without them makes OpenSTA report each missing table with its message 1210, and the check fails on that warning as on any other.

The run
-------

``make synth`` on the code of commit dc6db45, with the cold library of the clean-clone CI run of main at 2862bdd, which holds the OUT to PAD, enable and disable arcs, mapped 21 cells (3 pads, 8 sky130_fd_sc_hd__dfxtp_1, 2 sky130_fd_sc_hd__conb_1 and 8 gates) and passed both checks. The Yosys log ended:

.. code-block:: text

      Chip area for module '\gpio_loop': 218.960000
        of which used for sequential elements: 160.153600 (73.14%)

   17. Executing Verilog backend.
   Dumping module `\gpio_loop'.

   End of script. Logfile hash: 124f349736, time: 1.61s, user: 0.66s, system: 0.67s, MEM: 66.31 MB peak
   Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)

The OpenSTA log ended:

.. code-block:: text

   == slew and capacitance limits
   == worst slack
   worst slack max 14.239
   worst slack min 0.350
   == end

The worst setup path of that run runs from the enable register through the inverter to OE_N and out of the data pad, with 3.443 ns from OE_N to PAD at 5 pF. The OUT to PAD arc gives 3.184 ns on both output pads. The worst hold path is the counter into the enable register. Both stages together took 3 s on a machine shared with a CI run.
