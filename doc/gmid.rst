gm/ID tables
============

The OTA is sized by gm/ID, each device at the corner that is worst for it, so
the sizing tool reads the small-signal quantities of ``nfet_01v8`` and
``pfet_01v8`` from tables swept once per corner. ``make tables`` writes one
table per corner and device into ``build/gmid/CORNER/DEVICE.csv``, and
``lib/gmid.tcl`` reads a table and interpolates in it. The tables are built,
never committed.

Each table is one ngspice DC sweep (``gmid/tables.tcl`` writes the deck and
turns the raw file into the table). One deck holds 25 instances of the
device, one for each length and body bias, on a common gate and drain and
each on a body source of its own, and sweeps VGS inside VDS. The deck loads
the models once, on the same includes that signoff writes for the corner
(the ``continuous/parameters_*``, ``models_*``, ``corners/PROCESS.spice`` and
``rescap/res_*__cap_*`` files), and runs in one thread (``num_threads=1``,
with ``ngbehavior=hsa`` as signoff sets it).

Contents
--------

Every row is one grid point. The per-micron columns are the values of one
device of W = 5 µm with nf = 1, divided by 5. The width stays clear of the
W/nf of 3 µm and 3.5 µm, which fail the model parameter check at ff.

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - content
   * - l_um
     - µm
     - drawn channel length
   * - vsb_v
     - V
     - source to body
   * - vgs_v
     - V
     - gate to source
   * - vds_v
     - V
     - drain to source
   * - id_a_per_um
     - A/µm
     - drain current per width (``@m...[id]``)
   * - gm_s_per_um
     - S/µm
     - transconductance per width (``[gm]``)
   * - gds_s_per_um
     - S/µm
     - output conductance per width (``[gds]``)
   * - cgg_f_per_um
     - F/µm
     - total gate capacitance per width (``[cgg]``)
   * - vdsat_v
     - V
     - saturation voltage (``[vdsat]``), not divided by the width

.. list-table::
   :header-rows: 1

   * - axis
     - values
     - points
   * - L
     - 0.15, 0.25, 0.5, 1 and 2 µm
     - 5
   * - VSB
     - 0, 0.2, 0.4, 0.9 and 1.3 V
     - 5
   * - VGS
     - 0 to 1.8 V in 10 mV steps
     - 181
   * - VDS
     - 0 to 1.8 V in 50 mV steps
     - 37

A table has 167,425 rows and 13.6 MB, and the 14 tables take 191 MB. The
rows run by L, then VSB, then VDS, with VGS innermost. VSB reaches 1.3 V
because the switches sit at 0.9 V to 1.4 V (finding DR-2 of the design
review).

For the pfet every voltage is a magnitude with the source as reference:
VGS is Vs − Vg, VDS is Vs − Vd and VSB is Vb − Vs, so a positive VSB is a
reverse-biased body. The deck keeps the source at 0 V and drives the gate and
drain negative and the body positive. ngspice reports id, gm, gds, cgg and
vdsat of the pfet as positive values in this bias, and the tables keep them as
reported, so all five columns are magnitudes for both devices.

The corners are those of the locked limits, and ``gmid/tables.tcl`` reads the
process, temperature, res and cap of the corner from them.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - res and cap includes
   * - tt, tt_cold, tt_hot
     - tt
     - 27 °C, −40 °C, 125 °C
     - nominal
   * - ss_cold, ss_hot
     - ss
     - −40 °C, 125 °C
     - high
   * - ff_cold, ff_hot
     - ff
     - −40 °C, 125 °C
     - low

Building
--------

``make tables`` builds all 14 tables. Each table has its own pattern rule
target, so ``make build/gmid/ss_hot/nfet.csv`` builds one, and ``make -j``
runs the decks in parallel. A table is rebuilt when ``gmid/tables.tcl``,
``lib/rawfile.tcl`` or the locked limits change. The deck, its log and its
``.spiceinit`` stay in ``build/gmid/CORNER/DEVICE/``.

The build fails, and leaves no table behind, when a model file is missing,
ngspice exits with an error or prints one, or the raw file lacks a saved
vector, holds another number of points or sweeps another grid. ngspice runs
under ``timeout 300``, so a hung deck fails too.

On commit cc067bc, on this machine (8 cores shared with other jobs), the
ss_hot nfet table took 4.0 s, of which ngspice took 2.2 s to 2.8 s over two
runs and the table writer the rest. From an
empty ``build/gmid``, ``time make -j2 tables`` took 28.4 s, 31.4 s with make
held to two cores by ``taskset -c 2,3``, and ``make -j4 tables`` took 16.1 s.
Each build used about 54 s of CPU in all.

Lookup
------

``source lib/gmid.tcl`` defines the procedures below. Lengths are in µm and
voltages in volts, as plain numbers. L must be one of the table's lengths.
VGS, VDS and VSB may fall between grid points and are interpolated linearly.

.. list-table::
   :header-rows: 1

   * - procedure
     - returns
   * - ``gmid::table CORNER DEVICE ?FOLDER?``
     - loads ``FOLDER/CORNER/DEVICE.csv`` (``build/gmid`` by default) and
       returns the table's name for the other procedures
   * - ``gmid::load PATH``
     - loads a table from any path and returns its name
   * - ``gmid::grid TABLE``
     - a dict of the axes ``l``, ``vsb``, ``vgs`` and ``vds``, each a sorted
       list
   * - ``gmid::at TABLE L VGS VDS VSB``
     - a dict of ``id``, ``gm``, ``gds``, ``cgg`` (per µm) and ``vdsat`` at
       that bias
   * - ``gmid::at_gm_id TABLE L GM_ID VDS VSB``
     - a dict of ``vgs``, ``id``, ``gm``, ``gds``, ``cgg`` (per µm),
       ``vdsat`` and ``gain`` (gm/gds) at that gm/ID

A table is read once per run and kept, because reading 167,425 rows takes
Tcl a few seconds.

``gmid::at`` interpolates linearly in VGS, VDS and VSB between the eight grid
points around the bias.

``gmid::at_gm_id`` solves each of the (up to four) grid columns of VDS and VSB
around the bias for the VGS that gives the asked gm/ID, and blends the four
answers linearly in VDS and VSB. Along VGS, gm and id are both linear between
two grid points, so gm = gm/ID × id is solved there in closed form. At a fixed
gm/ID the current density hardly moves with VSB, while at a fixed VGS the
weak-inversion current is exponential in VSB, which is why the blend is made
at a fixed gm/ID. On a grid column the answer is exact for the interpolated
table: ``gmid::at`` at the returned VGS gives the asked gm/ID back. Between
columns the blended gm is still gm/ID times the blended id. The search runs
from the top of the VGS axis downward, where gm/ID rises, and stops where
gm/ID stops rising, so leakage at the foot of the axis is never taken. The
usable range runs from gm/ID at VGS = 1.8 V up to that peak.

Between VSB grid points in weak inversion, ``gmid::at`` at a fixed VGS is
coarse for the same reason, and a sizing step should ask ``gmid::at_gm_id``.

Each of these stops with a message:

.. list-table::
   :header-rows: 1

   * - case
     - message
   * - no table at the path
     - ``no gm/ID table PATH; make tables builds it``
   * - a header other than the columns above, or an empty file
     - ``gm/ID table PATH: header is '...', expected '...'``
   * - a row with more or fewer than 9 cells
     - ``gm/ID table PATH line N: 8 cells, 9 expected``
   * - a cell that is not a decimal number (``nan``, ``n/a``, ``1e999``)
     - ``gm/ID table PATH line N: 'n/a' is not a number``
   * - a grid point given twice
     - ``gm/ID table PATH line N repeats the point L, VSB, VGS, VDS = ...``
   * - a grid point missing
     - ``gm/ID table PATH has 23 rows, and its grid of 2 by 2 by 3 by 2 needs 24``
   * - an L that the table does not hold
     - ``L 0.75 um is not in gm/ID table PATH, which has L = 0.5, 1.0 um``
   * - VGS, VDS or VSB outside the table, by more than 1 nV
     - ``VDS 1.000001 is outside gm/ID table PATH, which spans 0.2 to 1.0``
   * - gm/ID outside the range of a grid column that the blend uses
     - ``gm/ID 80.00008 is outside the 17.7778 to 80 that gm/ID table PATH
       gives at the grid point L 0.5 um, VDS 1.0 V, VSB 0.0 V``

Against an operating point
--------------------------

``tests/gmid.test`` builds ``ss_cold/nfet``, ``ss_hot/nfet`` and
``ss_hot/pfet`` when they are missing or older than their generator, and holds
table points against an operating point of one device of the same W and L
that the test writes and runs itself. Its deck uses its own copy of the ss
includes with high res and cap, and sets the temperature itself. The nfet's
source sits at 0.2 V and the pfet's at 1.8 V, so the bias convention of the
tables is checked as well. The current is the drain source's current, and
gm is its slope over 1 mV on either side of VGS. Each comparison must agree
within 2% on id and gm, which a wrong width, corner, temperature, length or
body bias would exceed.

The figures below are those that ``make test`` printed on commit cc067bc,
with the tables built from an empty ``build/gmid`` by the test itself, which
took 19.6 s for the whole of ``make test``. The
width is 5 µm.

.. list-table::
   :header-rows: 1

   * - device, corner, point
     - id, table
     - id, operating point
     - difference
     - gm, table
     - gm, operating point
     - difference
   * - nfet, ss_cold, L 0.5 µm, VGS 0.8 V, VDS 0.6 V, VSB 0.2 V
     - 12.8278 µA
     - 12.8278 µA
     - 0.000%
     - 231.781 µS
     - 230.950 µS
     - +0.360%
   * - nfet, ss_hot, same bias
     - 31.9576 µA
     - 31.9577 µA
     - −0.000%
     - 303.198 µS
     - 301.750 µS
     - +0.480%
   * - pfet, ss_hot, L 1 µm, \|VGS\| 1.0 V, \|VDS\| 0.6 V, \|VSB\| 0.4 V
     - 1.12137 µA
     - 1.12137 µA
     - 0.000%
     - 14.4099 µS
     - 14.4000 µS
     - +0.069%
   * - nfet, ss_hot, L 0.5 µm, gm/ID 15, VDS 0.625 V, VSB 0.15 V (VGS 0.6601 V)
     - 6.60114 µA
     - 6.55825 µA
     - +0.654%
     - 99.0171 µS
     - 98.4300 µS
     - +0.596%
   * - nfet, ss_cold, L 0.5 µm, gm/ID 21, VDS 0.625 V, VSB 0.15 V (VGS 0.7539 V)
     - 6.43176 µA
     - 6.35140 µA
     - +1.265%
     - 135.067 µS
     - 133.590 µS
     - +1.106%

At the grid points the currents agree to the printed digits. The gm of the
tables is the model's own, which runs 0.07% to 0.5% above the slope of the
terminal current at these points. The last two rows are the input pair's
operating points, with the tail node at 0.15 V, and lie off every grid, so
they also carry the interpolation error of ``gmid::at_gm_id``.
