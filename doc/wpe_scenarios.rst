.. ----------------------------------------------------------------------
.. wpe_scenarios.rst   WPE scenario files and their generator
.. ----------------------------------------------------------------------

========================
alder-leak WPE scenarios
========================

1. Design
=========

A scenario shifts the threshold voltage of every transistor of a cell to model the well edge
proximity effect (WPE). The shift follows the BSIM4 form used in section II of "Impact of the
well edge proximity effect on digital circuit delay, a 65 nm study":

::

    dVth = KVTH0WE (SCA + WEB SCB + WEC SCC)

KVTH0WE, WEB and WEC are model parameters of a device type. SCA, SCB and SCC are instance
parameters of a transistor and depend on the distance from its gate to the well edge. The shift
is in volts, and a positive shift raises \|Vth\| for both polarities.

The open kit ships no WPE parameters, so every shipped scenario is constructed. Its SCA, SCB and
SCC are generated from one gate-to-well-edge spacing SC for each polarity of each cell and the
width of each transistor. The spacing is fixed cell by cell, as in section I of the paper.

2. Scenario file
================

A scenario is a TOML file in ``scenarios/`` whose stem is the scenario name. Its keys are listed
in the following table.

============================================  ===========================================================
Key                                           Meaning
============================================  ===========================================================
``name``                                      Scenario name, equal to the file stem. Lower-case letters,
                                              digits and ``_``, and never ``nominal``.
``description``                               One or more sentences, not empty.
``[device.TYPE]``                             One section for each device type the cells use. The type
                                              name must contain ``nfet`` or ``pfet``.
``kvth0we``, ``web``, ``wec``                 Model parameters of the device type. KVTH0WE is in V, WEB
                                              and WEC have no unit.
``[cell.CELL.nmos]``, ``[cell.CELL.pmos]``    Values shared by every transistor of that polarity.
``[cell.CELL.transistor.NAME]``               Values of one transistor, by its instance name in the kit
                                              netlist. They override the polarity set.
``sca``, ``scb``, ``scc``                     Instance parameters, finite and not negative, with no unit.
============================================  ===========================================================

A transistor with no values, values for a transistor that the netlist lacks, and a device type
with no parameters are errors. The SHA-256 of the file bytes identifies the scenario, so a
changed comment gives a new hash.

3. Applied shift
================

The shift is applied through the BSIM4 instance parameter ``delvto``. Its nominal value is read
from the loaded instance first. The new value is nominal + dVth for nMOS and nominal - dVth for
pMOS, because ``delvto`` is signed in the nMOS sense and a positive dVth must raise \|Vth\| of
both. Every altered value is read back and must agree within 1e-12 V. The nominal values are
restored the same way.

4. Generator
============

4.1 Command
-----------

The scenario files are written by ``alder-leak scenario-generate`` from one input file and the
kit netlist. Its arguments are listed in the following table.

================  =========================================================================
Argument          Meaning
================  =========================================================================
``--input``       Generator input (``scenarios/generator.toml``).
``--netlist``     Cell netlist, read in place. The default is
                  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``.
``--output-dir``  Folder of the scenario files (default ``scenarios``).
================  =========================================================================

The generated files must not be edited by hand. A test runs the generator into a temporary
folder and compares its output with ``scenarios/wpe_*.toml`` byte for byte.

4.2 Input
---------

The input gives the spacings and the parameters of every scenario. Its keys are listed in the
following table.

==========================================  ======================================================
Key                                         Meaning
==========================================  ======================================================
``scref``                                   SCREF in m. The default is 1e-6, as in BSIM4.
``[cell.CELL]``                             One section for each cell to generate.
``sc_nmos``, ``sc_pmos``                    SC of the cell's nMOS and pMOS in m. Each polarity
                                            that the cell's netlist uses needs one.
``[scenario.NAME]``                         One section for each scenario file, ``NAME.toml``.
``description``                             Sentence that opens the file's description.
``[scenario.NAME.device.TYPE]``             ``kvth0we``, ``web`` and ``wec`` of one device type.
==========================================  ======================================================

4.3 Integrals
-------------

For a transistor of drawn width W whose gate lies SC from a single well edge, the generator
integrates SCREF^2/x^2, x e^(-10x/SCREF)/SCREF and x e^(-20x/SCREF)/SCREF over the channel width
and divides by W. This is what BSIM4 computes when an instance is given SC alone (BSIM4 MOSFET
model user's manual, section Well Proximity Effect Model). All lengths are in metres.

::

    SCA = SCREF^2 / (SC (SC + W))
    SCB = [(0.1 SC + 0.01 SCREF) e^(-10 SC/SCREF)
           - (0.1 (SC + W) + 0.01 SCREF) e^(-10 (SC + W)/SCREF)] / W
    SCC = [(0.05 SC + 0.0025 SCREF) e^(-20 SC/SCREF)
           - (0.05 (SC + W) + 0.0025 SCREF) e^(-20 (SC + W)/SCREF)] / W

W is the netlist's ``w`` times the kit's scale of 1e-6, so ``w=650000u`` is 0.65 um. All three
integrals fall as SC grows, and SCA falls as W grows.

4.4 Output
----------

Each file starts with the ruled banner and a line naming the command, the input and the kit
netlist. The description is the input's sentence followed by a sentence saying that the scenario
is constructed, because no open kit ships WPE parameters. Every transistor of every cell has its
own section by instance name, preceded by a comment with its device type, W and dVth. Numbers
are written in Rust's shortest exponent form, so they read back exactly. Every file is built and
read back through the scenario reader before the first one is written, and each is written to a
temporary file and renamed.

The command prints the number of transistors and the smallest and largest dVth of each polarity
of each cell in each scenario.

4.5 Errors
----------

Nothing is written when the input is refused. The errors are listed in the following table.

==================================================================  ==============================
Message                                                             Cause
==================================================================  ==============================
``reading generator input F``                                       The input cannot be read.
``parsing generator input F``                                       A garbled number, a string in
                                                                    place of a number, a missing
                                                                    key or an unknown key.
``F: SC of nMOS in CELL is V m, not a positive length``             An SC (or ``scref``) that is
                                                                    zero, negative or not finite.
``generator input F: kvth0we of TYPE in S is V, not a finite``      A parameter is ``inf`` or
``number``                                                          ``nan``.
``generator input F names no cell``                                 The input has no cell (or no
                                                                    scenario).
``generator input F: scenario S has no description``                A description is empty.
``cell CELL: no subcircuit CELL``                                   The netlist lacks the cell.
``cell CELL gives no SC for pMOS (sc_pmos), though its X is a``     The cell's netlist uses a
``TYPE``                                                            polarity that has no SC.
``CELL X (TYPE): W is V m, not a positive length``                  A transistor's width in the
                                                                    netlist is zero or negative.
``scenario S gives no parameters for device type TYPE (CELL X)``    A device type that a cell uses
                                                                    is missing from a scenario.
==================================================================  ==============================

5. Shipped scenarios
====================

5.1 Spacings
------------

Each SC is the distance from the lower edge of the n-well to the nearest channel edge of that
polarity in the kit's magic view of the cell, on its 5 nm grid. The n-well edge is taken as the
well edge of both polarities. Every gate of a cell is given the spacing of the nearest one, so
the gates that sit farther from the edge are given a larger shift than their own spacing would
give. SCREF is 1 um. The spacings are listed in the following table.

==============================  ===========  ===========
Cell                            SC nMOS      SC pMOS
==============================  ===========  ===========
sky130_fd_sc_hd__dfrtp_1        0.42 um      0.18 um
sky130_fd_sc_hd__sdfxtp_1       0.42 um      0.18 um
sky130_fd_sc_hd__edfxtp_1       0.42 um      0.18 um
sky130_fd_sc_hd__dlxtp_1        0.42 um      0.18 um
sky130_fd_sc_hd__dlclkp_1       0.34 um      0.18 um
sky130_fd_sc_hd__dfxtp_4        0.42 um      0.18 um
sky130_fd_sc_hd__inv_1          0.42 um      0.18 um
sky130_fd_sc_hd__buf_1          0.55 um      0.39 um
sky130_fd_sc_hd__nand2_1        0.42 um      0.18 um
sky130_fd_sc_hd__nor2_1         0.42 um      0.18 um
==============================  ===========  ===========

The n-well edge of dlclkp_1 is raised by 0.05 um over part of the cell, and its nearest nMOS
channel lies under that part, so its spacing is taken to the raised edge. The channels of buf_1
are narrower (0.52 um nMOS, 0.79 um pMOS) and stand back from the n-well edge at y = 1.305 um,
so both of its spacings exceed the common ones. The pairing of each
channel with the well edge above its own span is held by a test that measures every spacing in
the magic views (``tests/scenarios.rs``).

5.2 Parameters
--------------

WEB and WEC of each device type give the SCB and SCC terms about 15 % and 10 % of
SCA + WEB SCB + WEC SCC on one device of the type at these spacings. The devices are inv_1's
nMOS (0.65 um) and pMOS (1 um) and the 0.36 um special nMOS of the flip-flop and the latch.
KVTH0WE then sets that device's shift to about 15 mV for nMOS, and to about 15, 30 and 45 mV for
pMOS. Three times the nMOS shift is the largest pMOS to nMOS ratio in section III of the paper.
The parameters are listed in the following table.

===============================  =========  =========  =========  =====  =======
Device type                      KVTH0WE (V)                      WEB    WEC
-------------------------------  -------------------------------  -----  -------
\                                wpe_equal  wpe_p2     wpe_p3
===============================  =========  =========  =========  =====  =======
sky130_fd_pr__nfet_01v8          5.07e-3    5.07e-3    5.07e-3    370    36000
sky130_fd_pr__special_nfet_01v8  3.67e-3    3.67e-3    3.67e-3    300    28000
sky130_fd_pr__pfet_01v8_hvt      2.4e-3     4.8e-3     7.2e-3     200    2000
===============================  =========  =========  =========  =====  =======

5.3 Shifts
----------

The shifts of inv_1 as printed by
``alder-leak scenario-generate --input scenarios/generator.toml --output-dir scenarios`` are
listed in the following table.

===========  ===============  ===============  =========
Scenario     nMOS X0 (mV)     pMOS X1 (mV)     pMOS/nMOS
===========  ===============  ===============  =========
wpe_equal    15.008           15.029           1.00
wpe_p2       15.008           30.058           2.00
wpe_p3       15.008           45.087           3.00
===========  ===============  ===============  =========

In the five sequential cells with a 0.42 um nMOS spacing the same command printed nMOS shifts
from 14.984 to 20.055 mV in every scenario, and in dlclkp_1 from 24.492 to 35.421 mV. nand2_1 and
nor2_1 take inv_1's shifts. buf_1's wider spacings give 9.740 mV for nMOS and 5.872, 11.744 and
17.616 mV for pMOS in the three scenarios. The pMOS shifts of
every sequential cell run from 15.029 to 30.902 mV in wpe_equal, from 30.058 to 61.805 mV in
wpe_p2 and from 45.087 to 92.707 mV in wpe_p3. The largest are those of the 0.42 um pMOS, whose
SCA at 0.18 um is about twice that of the 1 um pMOS of inv_1.
