Device and inverter tables
==========================

These tables are what we size the hand-written circuits from. They are
generated files. ``python3 tools/tables.py`` rewrites every one of them in
about 20 seconds, running ngspice with the kit's BSIM-CMG OSDI model one
deck at a time in ``build/work/tables``. Edit the script, never the CSV files.
The first line of each file is a comment that names the generator and the
conditions, and the second line holds the column names.

Corners
-------

===========  ===========  ============  ==============
Corner       Supply (V)   Temperature   Model file
===========  ===========  ============  ==============
tt           0.700        25 C          ``7nm_TT.pm``
ss           0.665        125 C         ``7nm_SS.pm``
ff           0.735        -40 C         ``7nm_FF.pm``
===========  ===========  ============  ==============

gm/ID tables
------------

``gmid_<device>_<corner>.csv`` covers ``nmos_lvt`` or ``pmos_lvt`` with one fin,
at L = 20 nm and 40 nm (column ``l_nm``). The gate is swept in 10 mV steps
from 0.1 to 0.7 V with the drain held at 0.35 V and source and body at 0 V. For
the PMOS both voltages are negative, and ``vgs`` holds the magnitude.

==============  ======  ==================================================
Column          Unit    Meaning
==============  ======  ==================================================
``vgs``         V       gate-source voltage magnitude
``id_per_fin``  A       drain current magnitude of the one-fin device
``gm_over_id``  1/V     gm / ID
``gm``          S       transconductance from the operating point
``gds``         S       output conductance from the operating point
``gain``                intrinsic gain gm / gds
``ft``          Hz      gm / (2 pi Cgg)
==============  ======  ==================================================

The gm, gds and Cgg values are the device's own operating-point outputs
(``@nn1[gm]``, ``@nn1[gds]``, ``@nn1[cgg]``). Cgg includes the model's gate
overlap and fringe capacitance but no junction or wire capacitance, so ``ft``
is an upper bound for a device in a real layout. The script checks gm / ID
against the slope of log(ID) in the same sweep and stops if they differ by
more than 3%.

Junction areas and perimeters scale with nfin from 7.29e-16 m² and 54 nm per
fin, as in the circuits.

Inverter delay tables
---------------------

``delay_inverter_<corner>.csv`` comes from chains of four equal L = 20 nm
inverters with one NMOS fin for each PMOS fin, at nfin = 1, 2 and 4. Every
stage drives ``fanout`` copies of itself (1 or 4), and every net carries
0.15 fF of wire, as in the benches. The third stage is measured, with the
chain driven by a 5 GHz pulse with 10 ps edges.

=========================  ====  ================================================
Column                     Unit  Meaning
=========================  ====  ================================================
``nfin``                         fins of each device in the inverter
``fanout``                       copies of itself that each stage drives
``rise_ps``                ps    input 50% to output 50%, output rising
``fall_ps``                ps    input 50% to output 50%, output falling
``rise_transition_ps``     ps    output 20% to 80%
``fall_transition_ps``     ps    output 80% to 20%
``cin_ff``                 fF    input charge per edge divided by the supply
``cin_per_fin_ff``         fF    ``cin_ff`` / ``nfin``
=========================  ====  ================================================

The input capacitance is the charge that flows into the measured stage's
input over a full swing, averaged over a rising and a falling edge, so it
includes the Miller charge. As an example, an nfin = 2 inverter at tt loads its
driver with about 0.23 fF, plus the 0.15 fF of its net.
