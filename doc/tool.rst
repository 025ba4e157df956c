Tool
====

sail-sizer is a Python package, run as ``sail-sizer`` or ``python3 -m sail_sizer``. ``make`` runs its commands in order and ``make test`` its tests.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Writes
   * - ``gmid``
     - the gm/ID tables in ``build/gmid``
   * - ``size``
     - the sizing ``build/design/ota.toml`` and the bench parameters ``build/design/ota_bias.spice``
   * - ``netlists``
     - ``CELL.spice`` in ``build/netlists`` for the default sizing, or in ``netlists`` beside any other sizing
   * - ``layouts``
     - ``CELL.gds`` and ``CELL.lef`` in ``build/gds`` and ``build/lef`` for the default sizing, or in ``gds`` and ``lef`` beside any other sizing
   * - ``loop``
     - ``build/design/loop.toml``, the loop's coefficients and capacitors (loop document)
   * - ``merge``
     - ``CELL.spice`` in ``build/merged``, Magic's extracted netlist of each cell with its equal fingers merged (Extracted netlists)
   * - ``loads``
     - ``build/design/loads.spice``, the OTA benches' loads from the merged extracted integrators (integrator document, OTA loads)
   * - ``check``
     - ``build/check/ota_check.txt``, the predictions against ngspice on the schematics
   * - ``characterise``
     - ``build/characterisation``, the benches at the corners or at the crossings, on given netlists
   * - ``studies``
     - ``doc/studies``, the plots of the studies document, from the committed sizing and loop

``sail-sizer COMMAND --help`` describes every option with its default. The default sizing is ``build/design/ota.toml``. A command that fails prints one line that begins with ``sail-sizer:`` on stderr and exits with 1.

A sizing given with ``--design`` carries its views with it. ``netlists`` and ``layouts`` write beside it unless ``--out``, ``--gds`` or ``--lef`` is given. ``check`` reads the bench parameters ``ota_bias.spice`` beside it, which ``size`` writes together with the sizing, and the netlists in the folder that ``netlists`` writes by default, unless ``--bias`` or ``--netlists`` is given.

The first line of each netlist and LEF names the sizing that it was written from, by its path in the project or by its absolute path outside it. The default sizing is named as ``design/ota.toml``, the committed sizing that it rebuilds, so that the views of either are equal byte for byte. ``netlists`` and ``layouts`` refuse to overwrite a netlist or LEF whose first line names another sizing, or which sail-sizer did not write.

Before it simulates, ``check`` writes each cell's netlist again from the sizing and compares it with the given file in all lines but the first, and it looks for the sizing's bench parameters in the bias file. A set that was not written from the sizing stops the check. A miss of the tool's limits that ``tests/cases/prediction_misses.toml`` lists, or the file given with ``--listed``, is printed and marked as listed. Any other miss makes ``check`` exit with 1 after it has written its report.

``gmid``, ``size``, ``check`` and ``characterise`` run in parallel, one process or one ngspice thread a core, on the cores that the process may use. ``--workers`` asks for fewer. The environment variable ``SAIL_SIZER_WORKERS`` does the same for every command and for the tests, and never raises the count above the cores that the process may use. A value that is not a whole number above 0 stops the command.

Build
-----

.. list-table::
   :header-rows: 1

   * - Target
     - Does
   * - ``make``
     - builds the views (``make views``) and runs ``check``
   * - ``make views``
     - the gm/ID tables, the sizing, the loop, the netlists, the layouts, the LEF, the merged extracted netlists and the OTA benches' loads in ``build``
   * - ``make extracted``
     - Magic's extracted netlists in ``build/magic`` and the merged ones in ``build/merged``, after the layouts
   * - ``make cells``
     - the netlists, the layouts, the LEF, both extracted netlists and the loads in ``build`` from the committed sizing ``design/ota.toml``, without the tables
   * - ``make law``
     - the integration law of the extracted ``integrator1`` at every corner, in ``build/law`` (integrator document, Integration law)
   * - ``make test``
     - the tests, after the tables
   * - ``make characterise``
     - ``characterise`` on the views in ``build``
   * - ``make signoff``
     - ``signoff run signoff/slice.toml`` on the views in ``build``
   * - ``make accept``
     - copies the views just built over the committed ones
   * - ``make studies``
     - installs Matplotlib, which only the plots need, and runs ``studies``
   * - ``make fixtures REFERENCES=folder``
     - copies the reference paper that the studies read from the folder of the reference documents into ``tests/fixtures``

``make WORKERS=4`` passes ``--workers 4`` to ``gmid``, ``size``, ``check`` and ``characterise``, sets ``SAIL_SIZER_WORKERS`` and runs the tests on 4 pytest-xdist workers. Without it ``make test`` takes as many workers as the process has cores. The environment in ``.venv`` is dated by the stamp file ``.venv/stamp``, because ``.venv/bin/python`` is a link to the system's interpreter, whose time must not change.

``make cells`` is the build of the sign-off faults that change only the cell description or the layout generator, such as ``short_cascode``, which then need neither a sweep nor a sizing. From unchanged sources it gives the committed netlists and LEF byte for byte.

Sizing to other targets
-----------------------

A targets file holds a ``[common]`` table and a table for each cell with the keys of ``targets/ota.toml``. A cell's ``[CELL.start]`` table, its starting point, may be left out. The cells after the first share its bias voltages. To size one OTA for 50 MHz of GBW within 75 uA, from the repository's root:

.. code-block:: sh

   mkdir mine
   # [common], [ota1] and [ota1.start] of targets/ota.toml, with gbw_mhz = 50 and current_ua = 75
   $EDITOR mine/targets.toml
   .venv/bin/python -m sail_sizer size --targets mine/targets.toml --out mine
   .venv/bin/python -m sail_sizer netlists --design mine/ota.toml
   .venv/bin/python -m sail_sizer layouts --design mine/ota.toml
   .venv/bin/python -m sail_sizer check --design mine/ota.toml

``size`` writes ``mine/ota.toml`` and ``mine/ota_bias.spice``, so the targets file must not be named ``ota.toml`` in the same folder. The views go into ``mine/netlists``, ``mine/gds`` and ``mine/lef``, and ``check`` compares the predictions with ngspice on them. ``netlists`` writes the integrators as well only where a loop design, ``loop.toml``, lies beside the sizing; without one it writes the OTAs and says that the integrators were not written because no loop design was found. With exactly these targets the search stops after 361 candidates with ``sail-sizer: ota1: no size meets the targets (settling 30.9 ns at ss_hot above 30 ns) in the best of the 361 candidates tried``, in 25 s with 8 workers on this machine at commit 3577b1f, against 42 minutes with two workers on a loaded machine before the sizing took its corners at once (Sizing speed): the lower GBW no longer settles the largest step in 30 ns, so ``settle_ns`` must be relaxed with it, and the error names the target and the limit that bind.

gm/ID tables
------------

The sizing flow reads the small-signal behaviour of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` from tables instead of simulating each candidate. The tables are swept in ngspice at every corner of ``signoff/slice.limits.toml`` and read through an interpolating look-up in the manner of the gm/ID starter kit of Jespers and Murmann. The code is ``sail_sizer/gmid.py``.

Sweep
~~~~~

Each swept device has 2 fingers of one of the swept finger widths. Each quantity that scales with the width is stored per um. PMOS voltages are stored as magnitudes (VSG, VSD and VBS), so both kinds are looked up the same way.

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
   * - Finger width
     - 0.5, 1, 2 and 4 um

One deck holds an instance for each length at one finger width on shared gate, drain and bulk sources. It saves the operating-point vectors, sweeps VDS inside VGS with a nested ``dc`` analysis and writes a binary raw file. A run therefore covers one kind at one finger width, one VSB and one corner, and a corner takes 72 runs, which ``spice.run_many`` spreads over the cores with one ngspice thread and one folder each. The swept node voltages are checked against the grid before a table is written. ``gmid.sweep()`` prints one line per corner with its wall time. The decks and logs stay in ``build/gmid/runs``, and the raw files are deleted once they have been read.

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

Each kind and corner has one compressed file, ``build/gmid/sg13_lv_nmos_tt.npz`` and so on, ten files of 928 MB in all. A file holds the axes ``finger_widths``, ``lengths``, ``vgs``, ``vds`` and ``vsb``, one float32 array of shape (finger width, L, VGS, VDS, VSB) for each stored quantity, the corner (``corner``, ``process``, ``vdd``, ``temp``, ``res``, ``cap``), the device (``model`` and ``fingers``, the finger count of each swept device), the ngspice version and a layout number. The arrays stay in single precision once loaded, 1.4 GB for the ten tables. The four ratios ``gm_id``, ``gm_gds``, ``ft`` and ``gmb_gm`` are computed on first use. The sizer stacks every table with its ratios before it starts its workers, which are forked and share the stacks (Corners at once). A file that is missing, unreadable or truncated, or that lacks an array or has one of the wrong shape, raises ``GmidError`` with the path of the file. So does a table that holds another kind or corner than the one asked for.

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
   * - ``table.lookup(quantity, l, vgs, vds, vsb=0, finger=f)``
     - the quantity at L in um, the bias in V and the finger width f in um
   * - ``table.at_gm_id(quantity, gm_id, l, vds, vsb=0, finger=f)``
     - the quantity at the VGS where gm/ID has the given value, or that VGS for the quantity ``"vgs"``
   * - ``table.size(id, gm_id, l, vds, vsb=0, finger=f)``
     - ``(w, vgs)``, the width in um and the VGS that carry the drain current ``id`` in A
   * - ``table.vgs(id_w, l, vds, vsb=0, finger=f)``
     - the VGS that gives the current density ``id_w`` in A/um
   * - ``gmid.sweep(corners=None, folder="build/gmid", workers=None)``
     - sweeps both kinds at the given corners, all by default, and returns the table paths

Every argument but the finger width may be an array, and arrays are broadcast against each other. The finger width is a keyword that every call must give, and it must be one of the swept widths. The interpolation is multilinear in log L, VGS, VDS and VSB. ``id_w``, ``gm_w``, ``gds_w``, ``gmb_w``, ``sid_w``, ``sfl_w``, ``gm_gds`` and ``ft`` are interpolated in log wherever the sixteen surrounding grid values are all positive. The gm/ID searches take the crossing on the strong-inversion side of the gm/ID peak. An argument outside the grid raises ``GmidError`` with the name of the argument and the range of the table, and so does a gm/ID above the peak or below the value at VGS = 1.35 V. Nothing is clipped or extrapolated.

Corners at once
~~~~~~~~~~~~~~~

The sizer looks up both kinds through ``gmid.Stack``, which holds the tables of one kind at every corner in one float32 array of shape (corner, finger width, L, VGS, VDS, VSB, column). The 25 quantities fill the first columns and the logarithms of the eight quantities that are interpolated in log fill eight more, so that one gather serves every quantity of a point. The tables then read their values from this array, which holds both kinds in 2.26 GB. ``ota.Tables`` reads the ten files and fills the two stacks on threads, in about 4 s on this machine's 8 cores.

.. list-table::
   :header-rows: 1

   * - Call
     - Result
   * - ``gmid.Stack(tables)``
     - the stack of tables of one kind on the same axes, in the order given
   * - ``stack.rows(corners)``
     - the row of each corner
   * - ``stack.lookup(quantity, rows, widths, l, vgs, vds, vsb=0)``
     - the quantity at each point
   * - ``stack.lookup_many(quantities, rows, widths, l, vgs, vds, vsb=0)``
     - a dict of the quantities at each point
   * - ``stack.vgs(id_w, rows, widths, l, vds, vsb=0)``
     - the VGS that gives the current density at each point
   * - ``stack.gm_id_vgs(gm_id, rows, widths, l, vds, vsb=0)``
     - the VGS of the gm/ID at each point
   * - ``stack.size(id, gm_id, rows, widths, l, vds, vsb=0)``
     - ``(w, vgs)`` at each point

Each argument is a single value or an array of one dimension, and the arrays share one length. A point's row selects its corner and its width one of the swept finger widths, so one call serves every corner and every finger width. Each result equals the ``Table`` call at the same point to the last bit. The loops of ``sail_sizer/interpolate.py``, compiled by Numba and cached beside the module, take the products and sums in the order of NumPy's own expressions in ``Table``: the 16 corners of a grid cell in NumPy's pairwise order and the 8 corners of a curve one after another. The look-ups leave logarithms and exponentials to NumPy, which takes some of its own: the logarithms of the table values once when a stack is filled, and the exponentials of the sums after the loops. The compiled solves of the sizer take them from the C library (Sizing speed). A value outside an axis raises the error of the ``Table`` of the first point at fault, which names its corner.

Finger width
~~~~~~~~~~~~

The current per um of the kit's devices depends on the finger width, not on the finger count. At tt and VDS = 0.6 V an NMOS with fingers of 0.93 um carries 2.8 to 13.1 % less current per um than with fingers of 2 um, and the PMOS moves the other way by 2 to 9 %. Interpolating between finger widths an octave apart still leaves errors of up to 3.2 % in the current at the widths between them, so a look-up is made only at a swept finger width, and the sizer draws only those widths.

A part is drawn in fingers of 0.5, 1 or 2 um, the swept widths up to the cells' finger limit of 2.5 um, and its fingers are split as evenly as they go over the rows of the cell that it needs. For each finger width the tables give the width that the part needs at that finger width. Of the drawings that come within 5 % of their own width, the sizer takes the one in the fewest instances and then the one with the widest fingers, and where none comes that near, the nearest drawing. A mirror's member is sized at the gate voltage of its family's reference, so the currents of the drawn parts are those that the tables give for them. The saturation voltages that set the fold node and the top headroom are taken before any part is drawn, at fingers of 2 um. The 4 um table serves look-ups of wider devices and is not drawn by the OTA sizing.

The cost is four tables where there was one. The ten files hold 928 MB against 230 MB. In the clean-clone CI runs on 2 cores the sweep of all five corners took 316 s, against 95 s for the tables of one finger width, and ``make views`` as a whole 943 s (Build). The sizer loads the tables once and its forked workers share them.

``tests/cases/finger_points.toml`` holds eight operating points off every grid line of the tables, one kind and corner each, at each swept finger width with one to six fingers. A test compares the look-up in the full tables with a direct ``op`` of the drawn device at each point, within 3 % for the drain current, gm and gds. The largest errors are 1.91 %, 1.60 % and 0.91 %. The same points looked up at the 2 um finger width are off by up to 11.3 %, 11.5 % and 9.0 %.

Benchmark
~~~~~~~~~

The figures below were measured with ``.venv/bin/python benchmarks/gmid.py`` on a machine with 8 cores, with 8 ngspice workers, on the tables of one finger width of the first release. The script now draws a swept finger width for each point; it was not run again on the tables of four finger widths, whose sweep times are given under Finger width. The look-up rates are for the nmos table at tt, with 2000 scalar calls and with calls of 100,000 points. The error check compares the tables with a direct ``op`` of the reference device at 16 random points per table, with VGS from 0.3 to 1.1 V and every other argument spread over the whole grid.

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

Sizing speed
------------

A candidate costs the sizing of its parts at the design corner, its operating point at every corner and its predictions. Most of it goes into the operating points, whose booster balances nest three iterations: a root in the share of the booster's tail current, the turn device's current and its mirror's VGS at each trial share, and the tail current that the balance leaves.

An operating point is solved in one pass over arrays on the stacked tables for all the corners at which it is asked (Corners at once). Every corner iterates on its own and leaves a loop when its own tolerance is met, with the tolerances and limits of a solve at one corner, so that its figures equal those of a solve at that corner alone to the last bit. The search for the narrowest input device tests all corners at once, each part's width is looked up at every finger width that it may be drawn in with one call, and a part's drawing is chosen among the finger counts near its asked width, which hold every drawing that can be taken. A design that the search goes on to evaluate at every corner is solved at every corner when it is built. The design with the trial gate drop of an unboosted cascode, which only sets the drop, is solved at the design corner alone.

The two innermost solves are compiled whole. ``interpolate.balance`` finds a booster's balance and ``interpolate.pair`` the VGS of an input device whose source moves with it, each at one corner, in the steps of the NumPy solves ``ota.balance`` and ``ota.floating_vgs``. The root in the booster's share is found by Brent's method in the form of ``scipy.optimize.brentq``. ``ota.balance`` does the same over arrays of corners with ``ota.brent``, in which every element follows the path of brentq. The NumPy solves stay as the reference that the tests compare with, and they solve the corners again wherever a compiled loop meets a value that a look-up refuses, so that the error names the table and the value at fault. The compiled loops take their exponentials and logarithms from the C library. NumPy takes those of float64 from the C library too on processors without AVX-512F, such as this machine's, and there both give the same bits. The committed sizing was made on such processors; with AVX-512F NumPy uses its own, and the sizing may then move in its last digits with or without the compiled loops.

Nothing is solved twice. Each worker keeps the results below under exact keys, and empties each store but the last when it passes 4096 entries. A kept result is the one that the same arguments give anew, so the sizing depends neither on what a worker made before nor on the number of workers.

.. list-table::
   :header-rows: 1

   * - Kept
     - Key
   * - operating point at one corner
     - the corner and every field of the design that the operating point depends on
   * - booster balance at one corner
     - the corner, the booster's four parts and its four voltages
   * - I-V curve of a diode
     - the kind, the corner and the device's W, L and fingers
   * - half circuit of the nodal analysis
     - the cell's parts, topology and boosting
   * - corners of the specification
     - the file, its time and its size, so that it is read again only when it changes

The pool of workers is kept busy. Each field's options depend on the choice that the field before left, so the search asks for two or three candidates at a time. While it waits, ``ota.Candidates`` gives the idle workers the candidates that the search will ask for next if its current choice holds, those of the following fields and of the next pass. The search's path depends on the results alone and it counts only the candidates that it asked for, so its choice and the count in its errors are those of a search with one worker. The candidates made ahead that the search never asks for are dropped. The second OTA waits for the first, whose bias voltages it shares.

With these, ``sail-sizer size`` writes ``design/ota.toml`` and ``design/ota_bias.spice`` byte for byte as before, and the example of other targets (Sizing to other targets) ends with the same error after the same 361 candidates.

The table gives ``.venv/bin/python benchmarks/sizing.py`` at commit 10f0e6f, before, and at commit 3577b1f, after, on this machine's 8 cores. A candidate is the committed choice of each OTA, timed three times in a fresh process forked after the tables were read, and its best time is given. ota_ac is the bench on both committed OTAs, one corner after another on one core. After, the sizing is the whole of ``sail-sizer size`` with the reading of the tables. Before, the script timed the same sizing inside its own process, without the start of the interpreter, and other runs shared the machine during parts of that run; its candidate rows are from a second run of the script at the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - one candidate of ota1 at five corners, one core
     - 6.66 s
     - 0.23 s
   * - one candidate of ota2 at five corners, one core
     - 4.45 s
     - 0.15 s
   * - ota_ac at five corners, both OTAs, one core
     - 12.26 s
     - 10.81 s
   * - ota_ac over one candidate of each OTA
     - 1.1
     - 28.3
   * - sizing, 1 worker
     - 574.9 s
     - 22.7 s
   * - sizing, 4 workers
     - 298.5 s
     - 11.2 s
   * - sizing, 8 workers
     - 304.8 s
     - 9.3 s

Both OTAs meet the aim of one candidate under 0.3 s, and the whole sizing on 8 cores the aim of 60 s. At commit 2b21594, before the balance and the input pair were compiled, ota1 took 0.57 s and ota2 0.28 s, and the sizing 48.5 s with one worker and 14.4 s with 8.

``tests/test_gmid.py`` compares a stack with each of its tables on made-up tables at two corners, with the rows in both orders, on grid points and between them, for every quantity and each search, and holds its errors. ``tests/test_ota.py`` compares the stacked look-ups with the tables on the full tables at every corner, half of the points on grid points, solves the committed OTAs at all corners at once and at one corner at a time with the stores emptied in between, compares ``ota.brent`` with ``scipy.optimize.brentq`` on a cubic, a kink and roots at either end of a bracket, compares the compiled balance of each booster of the committed OTAs and of a boosted ota1, and the compiled input pair, with the NumPy solves at every corner, holds a balance outside the tables to the table's own error, and holds an operating point to be made once. ``tests/test_cli.py`` runs a made-up search with one worker and with four, and holds the same choice, the same count of candidates tried and no candidate made twice.

Netlists
--------

The typed netlist is an hdl21 module, built from a cell's description by ``spice.module`` and written by hdl21's SPICE netlister. Its form has each instance on continuation lines and quoted parameters (``w='6.24u'``). ngspice reads it as it is, in the tool's own checks and in every bench that signoff runs, and signoff's LVS matches it against the layouts, so hdl21 is kept and no writer of the project's own is needed. The first line of each file names the command that wrote it, and hdl21's own comment lines are dropped so that a rebuilt file equals the committed one.

hdl21 7.0.0 pins a pydantic release whose compiled part has no wheels for Python 3.12 or later, so the project's environment is built on Python 3.11.

Layout
------

``layout.build`` draws a cell from the same description as its netlist, with one ``SG13_dev`` PCell for each device, and ``layout.write_lef`` writes its LEF from the drawn GDS. Rows are placed from the bottom up in the description's order, each run of rows of one kind is a well region with full-width taps, and the devices are centred in their rows with a Metal1 gate strap on the left. Each net gets one horizontal Metal2 bar in every row it touches, packed into lanes by the left-edge algorithm, and a net that leaves its row or is a port gets a vertical Metal3 track, shared between nets by the left-edge algorithm over the rows they span. A caller may hold some nets at given tracks, and the others then take the free track nearest their columns, in the order of their first rows. Metal4 and above are not used. Every port is labelled once on Metal3.text, on its track. The GDS is flat and has no time stamps, so two runs give equal files.

``floorplan.draw_integrator`` lays out an integrator from its description: the OTA's own drawing, the switches drawn by the row generator as a cell of their own, and the capacitor column, joined by Metal4 lines (integrator document, Layout). ``layout.write_lef`` also writes Metal5 and TopMetal1 as obstructions.

``layout.max_fingers`` and ``layout.row_width`` tell the sizer how many fingers of a length fit one row, and the sizer splits a wide part into instances that fit. The drawn width is 9.5 um.

Checks of the predictions
-------------------------

``sail-sizer check`` simulates ``benches/ota_ac.sp`` on the schematics at every corner, with the kit's models included by the tool, and compares each OTA figure with its prediction; the limits are in the OTA datasheet. ``sail-sizer characterise`` runs ``ota_ac``, ``ota_range``, ``ota_settle`` and ``ota_recovery`` on any netlists, at the corners of the specification or at the crossings. Both give every bench a folder of its own and run one ngspice thread each, in parallel over the cores.

With ``--ideal-boosters``, ``characterise`` first writes copies of the OTA netlists in which every booster device is gone and a behavioural source of gain 1000, clamped to the rails, drives each cascode gate from its sense node. The settling run then shows the main amplifier's limit apart from the boosters'. The copies are made from schematic netlists, whose booster devices keep their names.

``benches/ota_recovery.sp`` steps the bottom plates of ota1's Cs1 by the largest step at -6 dBFS, up and back, in the integration-phase circuit of ``ota_settle`` with ideal phases, and records both booster outputs. ``check.recovery`` reads the record. A gate within 50 mV of a rail has railed, and it has recovered at the last moment it lies more than 10 mV from its value 95 ns after the step. The bench prints the longest recovery, the longest time at a rail and the largest excursion of a gate.

Settling bench
--------------

``benches/ota_settle.sp`` puts both OTAs in the integration-phase circuits of their integrators, with ideal switches, and drives them through 200 clock periods taken from the loop model at -6 dBFS. Each period starts from the state that the previous one left. The deck writes each OTA's differential output, and the post script ``benches/ota_settle.py`` (``sail_sizer.settle``) turns the records into the figures and writes each OTA's law into the run folder as ``ota1_law.csv`` and ``ota2_law.csv``.

Steps
~~~~~

The end-of-phase error depends on the state before the step as well as on the step, so the fixture must reach the part of the plane of step and state that the loop visits, not only the range of the steps. ``.venv/bin/python benches/settle_steps.py`` runs the ideal loop with the coefficients of ``design/loop.toml`` over 2^16 samples of the coherent tone at -6 dBFS and builds the sequence from runs of five of its periods. Each run starts at one of the 32 periods whose states lie nearest the states that the bench's integrators have reached, and of those the one is taken whose five periods reach the most cells of 0.1 V of step by 0.1 V of state that hold 0.1 % or more of the loop's periods and no step of the fixture yet. The states in the fixture are those that the bench's own integrators reach from zero with the steps applied. The script writes two files into ``tests/cases``. ``ota_settle_steps.spice`` holds the capacitors per side, the phase timing, one piecewise-linear source for each integrator, the differential voltage of its Cs bottom plates, and the phases. ``ota_settle_steps.csv`` holds each period's input, bit, both states and the step of each OTA. A test writes both again and compares them byte for byte, so the fixture follows any change of the loop file.

In the committed fixture the cells that hold a step carry 99.76 % of ota1's periods and 99.82 % of ota2's in the loop's run, and no cell with 0.1 % or more of them is empty. The fixture of the first release, 200 periods of the loop on a sine of one period in 200 samples, reached cells with 97.0 % of ota1's periods and left 12 cells of 0.1 % or more empty. A test holds the coverage above 99 % with no such cell empty.

.. list-table::
   :header-rows: 1

   * - OTA
     - Bottom plates in P1
     - Bottom plates in P2
     - Step
     - State
   * - ota1
     - the input x
     - vref d
     - x - vref d, 0.30 to 0.90 V in either sign
     - v1, -0.25 to 0.25 V
   * - ota2
     - the first integrator's output v1
     - zero
     - v1
     - v2, -0.13 to 0.10 V

.. list-table::
   :header-rows: 1

   * - Capacitor per side
     - Units of 56.39 fF
     - Value
   * - Cs1, Ci1
     - 13, 52
     - 0.733 pF, 2.932 pF
   * - Cs2, Ci2
     - 1, 3
     - 0.056 pF, 0.169 pF
   * - load of ota1
     - Cf1 in series with Cf0 and Cf2
     - 0.279 pF and 0.1 pF for the CMFB
   * - load of ota2
     - Cf2 in series with Cf0 and Cf1
     - 0.290 pF and 0.1 pF for the CMFB

The 0.1 pF stands for the dynamic CMFB's capacitors on each output until the integrator is drawn.

.. list-table::
   :header-rows: 1

   * - Event
     - Time in the 100 ns period
   * - P1 closes, bottom plates move to the P1 level
     - 0 to 0.5 ns
   * - P1 opens
     - 52 to 52.5 ns
   * - P2 closes, bottom plates move to the P2 level
     - 54.5 to 55 ns
   * - output sampled
     - 96.5 ns, 42 ns after P2 starts
   * - P2 opens
     - 97.5 to 98 ns

Each gap between the phases is 2 ns. The phases are piecewise-linear sources written by the same script as the bottom plates, so that coinciding corners are the same numbers in both.

Circuit and run
~~~~~~~~~~~~~~~

The bottom plates of each Cs follow the fixture's source about a common mode of 0.6 V. The top plates go to vcmi in P1 and to the OTA inputs in P2 through ngspice ``sw`` switches of 10 ohm and 1 Tohm, and Ci joins each input to the opposite output. The OTA inputs have no other DC path, so an ``.ic`` starts the run from the reset state, with the inputs at vcmi and the outputs at vcmo. The ideal common-mode loop drives cmc from the OTA's vbp with a gain of 1, for OTAs whose cmc sets the PMOS sources; an OTA whose cmc sets the NMOS sinks needs vbn in its place. Its limits to the rails are smooth, as softplus functions of 10 mV, in place of max() and min(). A pulse of the fixture puts a breakpoint on each sample instant.

The run uses Gear integration, a reltol of 1e-5 and a 0.1 ns largest step, chosen where the figure has converged (OTA datasheet, Settling), and writes ``ota1_output.txt`` and ``ota2_output.txt`` with ``wrdata`` into its folder. The tool's own runs set ``numdgt=10``, and their figures equal signoff's to the last printed digit; with ngspice's default the records carry fewer digits, and the earlier law of the step alone read 0.3 dB away from the same simulation. A run takes about four minutes of one core on the merged extracted netlists and about half an hour on Magic's (Budget), and the post script about 20 s more, most of it the playback of the draws.

``sail-sizer characterise --benches ota_settle --reltol 1e-6 --max-step 0.05n --corners tt ff_cold`` runs the bench with other settings for such a study. Each run's wall time is kept beside its log and printed in the characterisation report.

Figures
~~~~~~~

The change of each OTA's output from one sample to the next, divided by its c, is the charge of that period in volts of step. The first ten periods are left out, because the bench's common-mode loops still settle from reset there. With the fixture of the first release at tt, ota2's error averaged -5.7 uV over them and under 0.5 uV over every later ten. The least-squares line in the step is removed, because a linear error only scales the coefficient and coefficient_error holds it.

The rest is the law, a table in the step and in the state before the step. Its knots lie on multiples of 50 mV of step and 0.1 V of state, so that a knot falls on 0.6 V and on zero state, from the least to the greatest value of the fixture. The table is bilinear between its knots and flat beyond them. Its values come from a least-squares fit to the points, with a penalty of 0.03 on the squares of its second differences along each axis. The penalty fills the knots that no point reaches with a straight continuation of their neighbours, and keeps a knot that a single far point reaches from following that point alone. The scatter is what the table leaves of each point.

The ideal loop model adds the law's error, at the step and the integrator's state, to that integrator's step for 2^16 samples of the coherent tone at -6 dBFS. The harmonics of one record move by 2 to 4 dB when the law changes by an offset or a slope that the loop does not care about, because the bits then follow another pattern. Each harmonic is therefore a power average over eight records that differ by 1 uV of white dither at the input, with a fixed seed. The spread comes from drawing the scatter anew eight times, with replacement and the seeds 1 to 8, adding it to the fitted values, fitting the table again and playing each through the same eight records.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - step_distortion_dbc
     - the larger of HD2 and HD3 of the model's bitstream relative to the tone, each with its window lobe; the row ota_settle judges it
   * - step_distortion_max_dbc
     - the largest step_distortion_dbc of the eight laws fitted with the scatter drawn anew, for the datasheet
   * - scatter_uv
     - the root mean square of the scatter, in uV of step
   * - settle_ns
     - for the period with the largest step, the time from the start of P2 until the output stays within 0.1 % of its step about its value just before the next P2

The ideal loop alone reads -126 dBc of HD2 and -111 dBc of HD3 in the same eight records, so step_distortion_dbc cannot read much below -111 dBc. A law can cancel part of that third harmonic and read a few dB lower. The script prints each OTA's four figures in turn. A missing, short or garbled record, a value that is not a finite number, a table of steps that is missing or holds an empty, garbled or non-finite cell, or a law that cannot be fitted makes it exit with 1 and one line on stderr, and it prints no figure.

What the tests hold
~~~~~~~~~~~~~~~~~~~

``tests/test_settle.py`` plays made-up laws through records made from the fixture's own steps and states. An exactly linear error of 0.5 % reads below -100 dBc. A jump of 0.05 % at 0.6 V reads -72.6 dBc within 0.5 dB, and within 0.5 dB of the same law on a fine table. An error on positive steps only reads as HD2 of -78.1 dBc. A cubic law reads the hand value of HD3, k A^2 / 2, within 0.5 dB, and two unequal harmonics are reported in both orders. A leak in proportion to the state, an OTA gain near 54 dB on either integrator, reads below -105 dBc; a law of the step alone reads such a leak as a shape, because state and step are correlated. A law even in the state, growing past 0.15 V of either sign, reads the hand value of its HD2 within 1.5 dB: since the loop's signal transfer is 1 in the band, that value is the second harmonic of the law's error over the ideal loop's own states, averaged over the same records, which lies within 0.5 dB of the same law on a fine table. Errors in the last period of the warm-up change nothing, and one period later they count.

Two cases are listed misses and stay in as expected failures. The jump at 0.6 V gives the two lobes' knots at 0.6 V unequal values from the few steps near it, a second harmonic near -92 dBc that the law, even in the step, does not have; the same law on a fine table reads -120 dBc. A law even in the state whose knee lies between state knots, at 0.1 V, reads as a third harmonic, with its HD2 off by more than 1 dB. With 190 steps in the plane the table resolves a law of the state alone only coarsely, and such a law couples to the signal only through the slow change of the state's spread with the input, so its figure is a small part of its size.

ngspice traps
-------------

ngspice's ``inoise_total`` after a ``noise`` analysis is wrong for the kit's OSDI devices, by several orders of magnitude, while the spectrum ``inoise_spectrum`` agrees with the devices' noise. Benches integrate the spectrum with ``integ``.

An ideal common-mode loop of high gain holds the output common mode well in AC and DC analyses, but in a transient run it oscillates between its clamps. The transient benches ``ota_settle`` and ``ota_recovery`` use a gain of 1.

With a largest step of 0.05 ns, ``ota_settle`` stops with "Timestep too small" 15.3 us into the run, naming the branch of ota2's common-mode source, at every corner tried, with the smooth limiter and with none. The same runs at 0.1 ns finish. Writing the phases as piecewise-linear sources with the bottom plates' corners did not cure it.

The DC sweeps of ``ota_range`` lose the recycling OTAs' operating point within a few sweep points, with "trouble with node vbp1", even with more iterations, a lower common-mode gain or a smaller gmin. A shunt of 1 Gohm from every node to ground (``rshunt``) lets every corner converge, and draws at most 1.2 nA from any node. On the merged extracted netlists the operating point was lost again at sf and fs, since ngspice adds gmin once an instance and the merge took away the gmin of all fingers but one. ``ota_range`` sets a gmin of 10 pS in place of the default 1 pS, which restores every corner and moves no swing by more than 2 uV at tt, ss_hot, ff_cold and fs.

Trapezoidal integration rings at the edges of ideal switches. With a linear stand-in for the OTAs it left 9 uV rms on ota2's table in ``ota_settle``, against 0.0001 uV with Gear, so switched-capacitor benches set ``method=gear``.

The kit's cascoded OTAs have more than one DC solution. A bench whose ideal common-mode loop is not clamped to the supply can settle with the sinks' gate tens of volts below ground; clamped, every corner converges without node sets.

Extracted netlists
------------------

Every cell that a bench simulates after extraction is simulated on a merged netlist of the project's own, which ``signoff/slice.toml`` names as ``extracted`` through its ``[vars]`` entry ``merged``. ``make extracted`` builds it in two steps after the layouts.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Writes
   * - Magic's extraction and match
     - ``signoff extract signoff/slice.toml -D merged= ota1 ota2 --to build/magic``
     - ``build/magic/CELL.spice``
   * - merge
     - ``sail-sizer merge build/magic/ota1.spice build/magic/ota2.spice``
     - ``build/merged/CELL.spice``

``-D merged=`` leaves ``extracted`` unset. With it set, ``signoff extract`` would copy the merged netlist back instead of extracting, and fail on a clean clone where it does not exist yet (design review, finding 30). ``make cells`` runs both steps too, so that the fault ``short_cascode`` is judged on a merged netlist of the patched cell.

Magic writes one instance for each finger. ``merge`` joins the instances that share the model, W, L, every other parameter, gate and bulk, and the pair of nets at drain and source in either order, into the first of them with m equal to their count. The drain and source areas and perimeters of the fingers are summed for the net that each touches and divided by m, since the model multiplies them by m again. A dummy with drain and source on one net gets half of that net's sum on each side. Every other line is kept as Magic wrote it, in its order, wiring capacitors and resistors included. With resistance extraction the fingers sit on nets of their own and stay apart. Every row is therefore held on capacitance-only extraction, and signoff ignores a cell's ``parasitics`` setting while ``extracted`` is set (design review, finding 34). A missing or unreadable file, a second ``.subckt``, a device line that is neither a kit transistor, a kit passive nor a wiring R or C, or a value that is not a finite number stops the command. The first line names Magic's netlist and its SHA-256.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic instances
     - Magic's instances
     - Merged instances
     - Wiring capacitors
   * - ota1
     - 78
     - 284
     - 35
     - 191
   * - ota2
     - 59
     - 161
     - 35
     - 193

signoff matches the merged netlists with the schematics in LVS (78 and 59 devices) and reads 502.8 and 319.5 fF of wiring from them, as from Magic's. ``tests/test_extracted.py`` holds the merge to fingers in both orientations, areas and perimeters on their own nets, instances of another W, L, model, parameter or net left apart, dummies, resistors in the wiring and bad input, and holds the built netlists of both OTAs to Magic's capacitors line for line and to the same totals per net of m W, junction areas and perimeters.

Second simulation
~~~~~~~~~~~~~~~~~

Each bench was run at tt on both netlists with ``signoff sim signoff/slice.toml BENCH --corner tt --samples 0``, once as it is and once with ``-D merged=``, and the mismatch row with ``--samples 20``. The tolerance of each signed-off figure is set well under its margin, and for ota_settle at the 1 dB that its convergence is held to (OTA datasheet, Settling).

.. list-table::
   :header-rows: 1

   * - Figure, ota1 and ota2
     - Magic's netlist
     - Merged netlist
     - Tolerance
   * - ota_ac gain_db
     - 77.2658, 78.879
     - 77.2658, 78.879
     - 0.01 dB
   * - ota_ac pm_deg
     - 64.6251, 65.173
     - 64.6251, 65.173
     - 0.01 deg
   * - ota_ac vin_cm, V
     - 0.350277, 0.350201
     - 0.350277, 0.350201
     - 0.01 mV
   * - ota_ac ugf_mhz, noise_uv, current_ua
     - 96.4155, 23.0079, 79.1417
     - 96.4156, 23.0079, 79.1417
     - 0.1 %
   * - ota_range swing_mv
     - 248.78, 231.59
     - 248.90, 231.35
     - 1 mV
   * - ota_settle step_distortion_dbc
     - -103.27, -111.24
     - -103.80, -111.24
     - 1 dB
   * - ota_settle settle_ns
     - 26.84, 18.19
     - 26.84, 18.19
     - 0.1 ns
   * - ota_settle scatter_uv
     - 4.96, 3.43
     - 4.96, 3.43
     - 0.1 uV

Every figure lies within its tolerance. The swings differ by up to 0.24 mV because the bench finds the edge of the range on the derivative of a sweep in 2 mV steps, where the tolerance of the DC solution is amplified. The outputs of ota_settle at the 200 sampling instants agree within 0.025 uV for ota1 and 0.0001 uV for ota2, and ota1's figure moves by 0.53 dB because it lies 8 dB from the loop's own third harmonic, where the law's fit picks up such changes (OTA datasheet, Settling).

The 20 mismatch samples of ota_gain_mismatch spread further on the merged netlist, since the kit draws one width and length deviation for all m fingers of an instance, while its threshold mismatch scales with 1/sqrt(m W L) as for separate fingers. The row is therefore judged on the safe side.

.. list-table::
   :header-rows: 1

   * - ota_gain_mismatch at tt, 20 samples
     - Magic's netlist
     - Merged netlist
   * - ota1, least to greatest gain
     - 76.68 to 77.55 dB
     - 76.25 to 77.52 dB
   * - ota1, standard deviation
     - 0.25 dB
     - 0.33 dB
   * - ota2, least to greatest gain
     - 77.43 to 79.83 dB
     - 77.29 to 80.26 dB
   * - ota2, standard deviation
     - 0.67 dB
     - 0.79 dB

The run times of one ngspice run with one thread follow. ota_ac and ota_range ran alone on the machine, ota_settle beside seven other runs on its 8 cores, and the 21 runs of the mismatch row on two cores each way.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Magic's netlist, s
     - Merged netlist, s
   * - ota_ac
     - 6.2
     - 1.5
   * - ota_range
     - 8.0
     - 1.8
   * - ota_settle, 200 periods
     - 1411
     - 220
   * - ota_ac with 20 mismatch samples, processor seconds
     - 166
     - 36

Budget
------

CI is planned in core-seconds, with the longest single run beside them. The plan's limits are 60 minutes for ``.ci/run`` on 8 cores and under 100 minutes on 2, views in at most 600 s and tests in at most 200 s on 8 cores, and a sign-off of at most 9,000 core-seconds for the finished slice with its faults, with no run over 900 s. ``.ci/run`` prints each stage's wall time and its core-seconds, the processor time of every command that the stage ran. The seconds of each ngspice run below are the time from its deck to its last log in signoff's run folder.

The measured columns are the clean-clone ``.ci/run`` of commit c7878a1 with an empty HOME on this machine's 8 cores, 799 s in all, and of commit 213cd79, which adds only the sampling study's tests and this document's budget, limited to 2 cores with ``taskset -c 0,1``, 1450 s in all. The seconds of a run are its wall time while it shared the cores with the other runs of its stage.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - 8 cores, s
     - 8 cores, core-seconds
     - 2 cores, s
     - 2 cores, core-seconds
     - Plan
   * - ``make views``, of which the gm/ID tables
     -
     - 510, 112
     - 1245
     - 703, 243
     - 1153
     - at most 600 s on 8 cores
   * - ``make test``
     -
     - 72
     - 412
     - 126
     - 248
     - at most 200 s on 8 cores
   * - ``signoff run signoff/slice.toml``
     -
     - 217
     - 1016
     - 622
     - 1040
     - at most 9,000 core-seconds
   * - ota_ac, each corner
     - 5
     - 1.0 to 3.0
     - 9
     - 1.0 to 6.3
     - 21
     -
   * - ota_ac, mismatch samples at tt
     - 20
     - 1.2 to 2.7
     - 35
     - 1.1 to 2.9
     - 29
     -
   * - ota_range, each corner
     - 5
     - 1.3 to 3.9
     - 11
     - 1.4 to 3.7
     - 11
     -
   * - ota_settle, each corner
     - 5
     - 184 to 191
     - 929
     - 189 to 194
     - 954
     - no run over 900 s
   * - short_cascode, ``make cells`` in its copy
     - 1
     - 11.5
     - about 12
     - 11.3
     - about 12
     -
   * - short_cascode, ota_ac at each corner
     - 5
     - 1.1 to 2.3
     - 9
     - 0.9 to 1.6
     - 6
     -

The clean-clone run of commit 2b21594, whose sizing takes its corners at once (Sizing speed), took 163 s and 593 core-seconds for ``make views`` on 8 cores, of which 101 s for the tables, 45 s and 344 core-seconds for the tests, and 205 s and 981 core-seconds for the sign-off. It was not repeated on 2 cores.

The clean-clone run of commit f9d892e, the first with the integrators, took 1421 s on 8 cores: ``make views`` 223 s and 752 core-seconds, the tests 68 s and 504 core-seconds, and the sign-off 1130 s and 5453 core-seconds. Of the sign-off, the coefficients bench's fifteen runs, five corners and ten mismatch samples, took 178 to 205 s each and 2853 s together, and the faults' stage 474 s, which holds ``make cells`` and the coefficients bench at the five corners for ``open_feedback_cap``. The longest single run is still ota_settle.

With 8 workers the tests take more core-seconds than with 2, because each worker loads the gm/ID tables that its tests read. The longest single run is ota_settle at sf, 191 s on 8 cores and 194 s on 2. The rest of the sign-off's core-seconds go into DRC, LVS, Magic's extraction and signoff itself. The same ota_settle run took about 1,400 s on Magic's netlists (Extracted netlists), and the whole CI run 41 minutes on 8 cores at commit 4873614 and 7125 s on 2 at commit 551b96e.

Planned lines
~~~~~~~~~~~~~

The benches that are not built yet are planned from ota_settle's cost on the merged netlists. Its 200 periods of 70 merged instances took 184 to 194 s a run, 13.2 to 13.9 ms an instance a period, both with five runs on 8 cores and with two on 2. The plan takes 17 ms, the figure of the earlier measurement on a loaded machine, since the slice's runs will carry clock edges and logic that the OTA bench does not. The instance counts of the integrators are the groups that the merge key makes of their schematics, 87 and 77 transistors. The comparator, the clock generator, the bias network and the chopper switches are not drawn yet, and are estimated at 20, 50, 20 and 16 instances, about 270 for the slice. The unit capacitors are not counted. Each row runs at the five corners, and each fault runs its row again at the five corners.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Instances
     - Periods
     - Runs
     - Seconds a run
     - Core-seconds
   * - the present sign-off, measured
     - 70
     -
     - 40
     - up to 191
     - 1016
   * - coefficients, corners and 10 samples, 40 periods and the reset
     - 180
     - 45
     - 15
     - 138
     - 2070
   * - slice_wake
     - 270
     - 90
     - 5
     - 413
     - 2065
   * - slice_tran, fitted periods only
     - 270
     - 300
     - 5
     - 1377
     - 6885
   * - open_feedback_cap, coefficients
     - 180
     - 45
     - 5
     - 138
     - 690
   * - held_chopper, coefficients
     - 180
     - 45
     - 5
     - 138
     - 690
   * - blocked_enable, slice_wake
     - 270
     - 90
     - 5
     - 413
     - 2065
   * - swapped_coefficient_caps, LVS
     -
     -
     - 1
     - about 10
     - about 10

These lines add up to about 15,500 core-seconds against the 9,000 of the plan, and one slice_tran run would take 1,377 s against the 900 s limit; at the 13.2 ms measured here they are about 12,000 core-seconds and 1,070 s. The slice does not fit the budget with 300 fitted periods at every corner. At 17 ms a period of 270 instances, a run of 900 s holds 196 periods. The slice's instance count and its seconds a period are to be measured at tt and ss_hot before the lengths of slice_tran and slice_wake are fixed, and only periods that no figure needs may be cut.
