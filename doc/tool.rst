Tool
====

sail-sizer is a Python package, run as ``sail-sizer`` or ``python3 -m sail_sizer``. ``make`` runs its commands in order and ``make test`` its tests.

.. list-table::
   :header-rows: 1

   * - Command
     - Writes
   * - ``gmid``
     - the gm/ID tables in ``build/gmid``
   * - ``size``
     - the sizing ``build/design/ota.toml`` and the bench parameters ``build/design/ota_bias.spice``
   * - ``netlists``
     - ``build/netlists/CELL.spice``
   * - ``layouts``
     - ``build/gds/CELL.gds`` and ``build/lef/CELL.lef``
   * - ``loop``
     - ``build/design/loop.toml``, the loop's coefficients and capacitors (loop document)
   * - ``check``
     - ``build/check/ota_check.txt``, the predictions against ngspice on the schematics
   * - ``characterise``
     - ``build/characterisation``, the benches at the corners or at the crossings, on given netlists
   * - ``studies``
     - ``doc/studies``, the plots of the studies document, from the committed sizing and loop

``make studies`` installs Matplotlib, which only the plots need, and runs ``studies``. ``make fixtures REFERENCES=folder`` copies the reference paper that the studies read from the folder of the reference documents into ``tests/fixtures``.

gm/ID tables
------------

The sizing flow reads the small-signal behaviour of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` from tables instead of simulating each candidate. The tables are swept in ngspice at every corner of ``signoff/slice.limits.toml`` and read through an interpolating look-up in the manner of the gm/ID starter kit of Jespers and Murmann. The code is ``sail_sizer/gmid.py``.

Sweep
~~~~~

The reference device is 4 um wide in 2 fingers of 2 um. Each quantity that scales with the width is stored per um. PMOS voltages are stored as magnitudes (VSG, VSD and VBS), so both kinds are looked up the same way.

.. list-table::
   :header-rows: 1

   * - Axis
     - Grid
   * - L
     - 0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1, 1.4, 2, 3, 4, 6 and 8 um
   * - VGS
     - 0 to 1.35 V in steps of 25 mV
   * - VDS
     - 25 mV to 1.35 V in steps of 25 mV
   * - VSB
     - 0 to 0.8 V in steps of 0.1 V

One deck holds an instance for each length on shared gate, drain and bulk sources. It saves the operating-point vectors, sweeps VDS inside VGS with a nested ``dc`` analysis and writes a binary raw file. A run therefore covers one kind at one VSB and one corner, and a corner takes 18 runs, which ``spice.run_many`` spreads over the cores with one ngspice thread and one folder each. The swept node voltages are checked against the grid before a table is written. ``gmid.sweep()`` prints one line per corner with its wall time. The decks and logs stay in ``build/gmid/runs``, and the raw files are deleted once they have been read.

Quantities
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - ``id_w``
     - A/um
     - drain current per um
   * - ``gm_w``, ``gds_w``, ``gmb_w``
     - S/um
     - transconductance, output conductance and body transconductance per um
   * - ``gm_id``
     - 1/V
     - gm/ID
   * - ``gm_gds``
     -
     - intrinsic gain gm/gds
   * - ``ft``
     - Hz
     - gm / (2 pi (cgg + cgsol + cgdol))
   * - ``gmb_gm``
     -
     - gmb/gm
   * - ``cgg_w``, ``cgs_w``, ``cgd_w``
     - F/um
     - intrinsic gate capacitances
   * - ``cgsol_w``, ``cgdol_w``
     - F/um
     - gate-source and gate-drain overlap capacitances
   * - ``cdd_w``, ``cjd_w``, ``cjs_w``
     - F/um
     - drain capacitance and the drain and source junction capacitances
   * - ``cdg_w``, ``cds_w``, ``csd_w``, ``csg_w``, ``css_w``
     - F/um
     - the other intrinsic charge derivatives that the sizer's nodal analysis stamps
   * - ``vth``, ``vdsat``
     - V
     - threshold voltage and saturation voltage (PSP ``vdss``)
   * - ``sid_w``
     - A²/Hz/um
     - thermal noise current density of the drain
   * - ``sfl_w``
     - A²/Hz/um
     - flicker noise current density of the drain at 1 Hz

The PSP model reports PMOS currents, conductances and voltages as positive magnitudes. Two exceptions follow from the model itself. The intrinsic ``cgd`` and ``cdd`` of both kinds fall slightly below zero in saturation, by at most 20 aF per um. The reported ``gm`` falls below zero, by at most 71 pS/um, at VGS of 0.15 V and below where the drain current is under 4 pA/um. This happens at every PMOS corner and at VGS = 0 for the NMOS at ff_cold, and gm/ID has no meaning there. The gm/ID searches use only the side of the peak above this region, and the gm/ID peak of every table agrees with d(ln ID)/dVGS within 1 %.

Table files
~~~~~~~~~~~

Each kind and corner has one compressed file, ``build/gmid/sg13_lv_nmos_tt.npz`` and so on, ten files of 230 MB in all. A file holds the axes ``lengths``, ``vgs``, ``vds`` and ``vsb``, one float32 array of shape (L, VGS, VDS, VSB) for each stored quantity, the corner (``corner``, ``process``, ``vdd``, ``temp``, ``res``, ``cap``), the reference device (``model``, ``width``, ``fingers``), the ngspice version and a layout number. The four ratios ``gm_id``, ``gm_gds``, ``ft`` and ``gmb_gm`` are computed on loading. A file that is missing, unreadable or truncated, or that lacks an array or has one of the wrong shape, raises ``GmidError`` with the path of the file. So does a table that holds another kind or corner than the one asked for.

Look-up
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Call
     - Result
   * - ``gmid.load(kind, corner_name, folder="build/gmid")``
     - the ``Table`` of ``"nmos"`` or ``"pmos"`` at one corner
   * - ``gmid.Table.load(path)``
     - the ``Table`` in one file
   * - ``table.lookup(quantity, l, vgs, vds, vsb=0)``
     - the quantity at L in um and the bias in V
   * - ``table.at_gm_id(quantity, gm_id, l, vds, vsb=0)``
     - the quantity at the VGS where gm/ID has the given value, or that VGS for the quantity ``"vgs"``
   * - ``table.size(id, gm_id, l, vds, vsb=0)``
     - ``(w, vgs)``, the width in um and the VGS that carry the drain current ``id`` in A
   * - ``table.vgs(id_w, l, vds, vsb=0)``
     - the VGS that gives the current density ``id_w`` in A/um
   * - ``table.fingers_for(w)``
     - the finger count that keeps the 2 um finger width of the table
   * - ``gmid.sweep(corners=None, folder="build/gmid", workers=None)``
     - sweeps both kinds at the given corners, all by default, and returns the table paths

Every argument may be an array, and arrays are broadcast against each other. The interpolation is multilinear in log L, VGS, VDS and VSB. ``id_w``, ``gm_w``, ``gds_w``, ``gmb_w``, ``sid_w``, ``sfl_w``, ``gm_gds`` and ``ft`` are interpolated in log wherever the sixteen surrounding grid values are all positive. The gm/ID searches take the crossing on the strong-inversion side of the gm/ID peak. An argument outside the grid raises ``GmidError`` with the name of the argument and the range of the table, and so does a gm/ID above the peak or below the value at VGS = 1.35 V. Nothing is clipped or extrapolated.

The current per um depends on the finger width. A PMOS at L = 0.6 um drawn in fingers of 6.8 um carries about 6 % less current per um than the 2 um fingers of the table, so a device sized from the tables is drawn with ``table.fingers_for(w)`` fingers.

Benchmark
~~~~~~~~~

The figures below were measured with ``.venv/bin/python benchmarks/gmid.py`` on a machine with 8 cores, with 8 ngspice workers. The look-up rates are for the nmos table at tt, with 2000 scalar calls and with calls of 100,000 points. The error check compares the tables with a direct ``op`` of the reference device at 16 random points per table, with VGS from 0.3 to 1.1 V and every other argument spread over the whole grid.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Sweep of one corner, 18 runs
     - 5.6 s
   * - Sweep of all five corners
     - 28.1 s
   * - ``lookup``, scalar
     - 7,053 per second
   * - ``lookup``, vectorised
     - 1,309,966 per second
   * - ``size``, scalar
     - 2,811 per second
   * - ``size``, vectorised
     - 314,446 per second
   * - Largest error of ``id_w``, ``gm_id`` and ``gm_gds`` at 160 points
     - 1.46 %, 0.96 % and 4.41 %

Netlists
--------

The typed netlist is an hdl21 module, built from a cell's description by ``spice.module`` and written by hdl21's SPICE netlister. Its form has each instance on continuation lines and quoted parameters (``w='6.24u'``). ngspice reads it as it is, in the tool's own checks and in every bench that signoff runs, and signoff's LVS matches it against the layouts, so hdl21 is kept and no writer of the project's own is needed. The first line of each file names the command that wrote it, and hdl21's own comment lines are dropped so that a rebuilt file equals the committed one.

hdl21 7.0.0 pins a pydantic release whose compiled part has no wheels for Python 3.12 or later, so the project's environment is built on Python 3.11.

Layout
------

``layout.build`` draws a cell from the same description as its netlist, with one ``SG13_dev`` PCell for each device, and ``layout.write_lef`` writes its LEF from the drawn GDS. Rows are placed from the bottom up in the description's order, each run of rows of one kind is a well region with full-width taps, and the devices are centred in their rows with a Metal1 gate strap on the left. Each net gets one horizontal Metal2 bar in every row it touches, packed into lanes by the left-edge algorithm, and a net that leaves its row or is a port gets a vertical Metal3 track, shared between nets by the left-edge algorithm over the rows they span. Metal4 and above are not used. Every port is labelled once on Metal3.text, on its track. The GDS is flat and has no time stamps, so two runs give equal files.

``layout.max_fingers`` and ``layout.row_width`` tell the sizer how many fingers of a length fit one row, and the sizer splits a wide part into instances that fit. The drawn width is 9.5 um.

Checks of the predictions
-------------------------

``sail-sizer check`` simulates ``benches/ota_ac.sp`` on the schematics at every corner, with the kit's models included by the tool, and compares each OTA figure with its prediction; the limits are in the OTA datasheet. ``sail-sizer characterise`` runs ``ota_ac``, ``ota_range`` and ``ota_settle`` on any netlists, at the corners of the specification or at the crossings. Both give every bench a folder of its own and run one ngspice thread each, in parallel over the cores.

ngspice traps
-------------

ngspice's ``inoise_total`` after a ``noise`` analysis is wrong for the kit's OSDI devices, by several orders of magnitude, while the spectrum ``inoise_spectrum`` agrees with the devices' noise. Benches integrate the spectrum with ``integ``.

An ideal common-mode loop of high gain holds the output common mode well in AC and DC analyses, but in a transient run it oscillates between its clamps. The transient bench ``ota_settle`` uses a gain of 1.

The kit's cascoded OTAs have more than one DC solution. A bench whose ideal common-mode loop is not clamped to the supply can settle with the sinks' gate tens of volts below ground; clamped, every corner converges without node sets.

Bench run times
---------------

One ngspice run of each bench on the extracted cells at tt, on this machine with one thread each:

.. list-table::
   :header-rows: 1

   * - Bench
     - Seconds
   * - ota_ac (both OTAs, AC and two noise runs)
     - 5.2
   * - ota_range (both OTAs, two DC sweeps)
     - 4.9
   * - ota_settle (ota1, 200 ns transient)
     - 16.7
