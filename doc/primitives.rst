==========================
Primitives in the column
==========================

1 Compact stage
===============

The stage is drawn as two inverter columns, one for the DP input (``ina``)
and one for the FF input (``inb``), with the pull-up pfets on top in one
n-well and the pull-down nfets below them upside down. The gates of each
column are joined in poly across the 0.65 um gap between the wells, and the
four drains meet on one met1 bar in that gap, which runs on to ``out`` at the
right edge. The header lies a quarter turn above the pull-ups with its drain
strip facing them, and the tails lie a quarter turn below the pull-downs,
each drain under its pull-down's source, with ``vbn`` crossing both tail
channels in met1. Local wiring is on li1, met1 and short met2 links, and no
wire runs across the cell. A ``g0`` cell has an ntap rail along its top edge
and a ptap rail along its bottom edge, each centred on the boundary, and a
``g1`` cell adds a closed ptap ring around the ``g0`` drawing.

The pins lie on the sides where a neighbour in the column meets them, as
listed below.

======  ========  ==========================================
Side    Pins      Reached from
======  ========  ==========================================
left    ``ina``   the DP pull-down's gate pad
left    ``enb``   the header's gate pad
left    ``vbn``   the met1 line across both tails
right   ``out``   the output bar
right   ``st``    the start-up nfet's gate pad
bottom  ``inb``   the FF pull-down's gate pad, in met2
bottom  ``vss``   the substrate rail
top     ``vdd``   the well rail
top     ``vddr``  the header's drain, in met2
======  ========  ==========================================

The stage is drawn with one finger a device and a tail of 0.5 um or longer,
and other points raise an error that names the cell. The old point
``stage_p3p36_n0p84_l0p3_fp3p36_fn0p84_fl0p3_t2_tl2_s0p42_sl0p15_h6p72_hl0p15_f2``
therefore has no compact form. Drawn with one finger as
``..._h6p72_hl0p15_f1_g1``, it failed ``stage_drive`` at 6.18 % (ff, -40 C)
against the 6 % row, because Magic extracts about 200 ohm between the via
and each 3.36 um pull-up source. That figure comes from a scratch
configuration of the stage points run during the work on commit 7dc2d11
(``taskset -c 0,1 signoff run build/scratch/stage.toml -j 2``), before a
met2 width fix on that point, and was not run again. The point is not
listed, and wide pull-ups wait for a form with fingers.

The ring's point is compared with the first stage below. The figures are the
wiring capacitance that ``python -m seilum.parasitics`` sums on each
terminal, from the netlists of ``taskset -c 0,1 signoff run
signoff/primitives.toml`` at commit 7dc2d11 for the compact stage, and from
the stage extracted alone at commit fa77f45 for the first one.

===============================  ===============  ========  ========
Figure                           First (g1)       g1        g0
===============================  ===============  ========  ========
size                             17.34 x 17.00    9.86 x    7.14 x
                                                  11.90     8.50
area, um2                        295              117       61
``out``, fF                      8.59             1.92      1.73
``ina``, fF                      6.14             1.29      1.14
``inb``, fF                      6.00             1.59      1.36
===============================  ===============  ========  ========

``tests/test_stage_capacitance.py`` extracts the ``g0`` point with ``signoff
extract`` in ``make test`` and holds ``out`` to 4 fF and ``ina`` and ``inb``
to 3 fF, with less than 0.3 fF between any two of them.

2 Widths in the column
======================

The ``g0`` forms of the points that ``ffvco`` uses are listed below with the
size that ``make`` prints at commit ae46e1d. The pfet mirror, the pair and
the diode array are drawn in two dimensions, so that each fits the 20 um
column with the section ring around it.

=================================================  ==============
Cell                                               Size, um
=================================================  ==============
``stage_p1p68_..._h4_hl0p15_f1_g0``                 7.14 x 8.50
``mirror_pfet_w4_l1_f1_r1_dabd_dbad_g0``           14.62 x 17.34
``mirror_nfet_w1_l2_f1_r1_dad_dbd_dbd_dad_g0``     14.62 x 20.40
``ccpair_nfet_w5_l1_f1_r1_dabd_dbad_g0``           13.94 x 20.40
``resbias_w0p69_l23_s4_e2_g0``                     13.26 x 33.66
=================================================  ==============

``mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35_g0`` is 31.28 um wide, since its
array sets the width.

3 Terminal wiring
=================

Each listed point's terminal wiring and the resistors on its supplies and
body are given below. They come from the ``signoff run
signoff/primitives.toml`` inside ``CI=true taskset -c 0,1 bash .ci/run`` on a
clean clone at commit ae46e1d, followed by ``python -m seilum.parasitics
--table signoff/primitives.toml --netlists NETLISTS --format rst`` on its
netlists. The tap rails of the ``g0`` forms and the compact stage are
contacted every 1.44 um since that commit, where the first table (commit
7dc2d11) had a contact every 0.36 um and gave the ``g0`` stage 64 resistors
on ``vdd`` and 47 on ``vss``. A p ring cell holds no element, because its one
net is the substrate.

==========================================  =====  =====  =====  =====  =====  =====  =====  ===
ccpair                                      da fF  ga fF  sa fF  db fF  gb fF  sb fF   b fF  R b
==========================================  =====  =====  =====  =====  =====  =====  =====  ===
ccpair_nfet_w0p42_l0p15_f1_r1_dabbad_g1      3.00   3.03   3.97   3.40   2.90   3.82   7.01   41
ccpair_nfet_w5_l1_f1_r1_dabbad_g1            6.26   5.55   7.14   6.57   5.30   6.84  11.96   41
ccpair_nfet_w2_l1_f2_r1_dabbad_dbaabd_g1    10.54  14.86  12.13  12.86  15.28  12.07  28.21  233
ccpair_pfet_w4_l0p5_f2_r1_dabbad_dbaabd_g1  11.90  11.79  12.51  13.82  12.18  12.40  68.10  387
ccpair_nfet_w5_l1_f1_r1_dabd_dbad_g0         8.59   7.88   9.72   9.24   8.27   9.17  16.07   38
==========================================  =====  =====  =====  =====  =====  =====  =====  ===

=======================  =====  ====
guardring                 b fF   R b
=======================  =====  ====
guardring_p_w0p63_h0p63   none  none
guardring_p_w10_h6        none  none
guardring_n_w0p63_h0p63   0.93     0
guardring_n_w6_h12       14.93     0
=======================  =====  ====

=================================================  ======  =======  =========  ==========  ======  ======  =====  =====
mimcap                                             vin fF  hold fF  sample fF  sampleb fF  vdd fF  vss fF  R vdd  R vss
=================================================  ======  =======  =========  ==========  ======  ======  =====  =====
mimcap_w24_l24_r1_c1_n0p84_ln0p15_p0p84_lp0p35_g1    5.08    71.79       3.65        3.42    8.61   80.64     21     51
mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35_g1    5.08    74.25       3.65        3.42    8.61   83.09     21     90
mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35_g1           5.22    97.60       3.70        3.45    8.80  106.55     21    118
mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35_g0           4.96    97.27       3.50        3.23    7.17  105.25      5    112
=================================================  ======  =======  =========  ==========  ======  ======  =====  =====

==========================================  =====  ======  ========  =====  =====  ===
mirror                                      in fF  out fF  clamp fF   s fF   b fF  R b
==========================================  =====  ======  ========  =====  =====  ===
mirror_pfet_w4_l1_f1_r1_dabbad_g1           12.80    7.01      1.26   9.99  41.11  215
mirror_nfet_w4_l1_f4_r2_dbabd_g1            18.62    9.53      1.30  10.28  20.15  366
mirror_nfet_w2_l1_f2_r1_dabbad_dbaabd_g1    27.42   13.83      1.28  14.81  28.03  232
mirror_pfet_w2_l0p5_f1_r2_dbabd_dbabd_g1    13.66   10.30      1.27  11.84  45.07  190
mirror_nfet_w1_l2_f1_r1_dabbad_g1           13.05    5.78      1.28   7.13  14.16   49
mirror_nfet_w2_l0p5_f1_r4_dbbabbd_g1         8.99    6.97      1.24   8.25  10.51  179
mirror_nfet_w1_l2_f1_r1_dabbaabbad_g1       22.62    9.48      1.28  11.72  23.63  257
mirror_pfet_w4_l1_f1_r1_dabd_dbad_g0        15.38    9.87      1.21  12.25  49.67   66
mirror_nfet_w1_l2_f1_r1_dad_dbd_dbd_dad_g0  17.01    7.04      1.17  11.45  21.55   85
==========================================  =====  ======  ========  =====  =====  ===

================================  ====  ====  =====  =====  ===
resbias                           p fF  n fF  en fF   b fF  R b
================================  ====  ====  =====  =====  ===
resbias_w0p35_l0p51_s1_e4_g1      2.77  3.79   1.75   6.67  118
resbias_w0p69_l17p17_s4_e0p42_g1  3.65  7.04   3.83  15.60  155
resbias_w1p41_l6_s8_e4_g1         5.61  6.07   2.55  20.52   21
resbias_w5p73_l20_s2_e10_g1       7.09  9.90   3.50  23.41   21
resbias_w0p69_l18_s4_e2_g1        3.65  7.64   3.79  15.97  155
resbias_w0p69_l23_s4_e2_g0        3.50  8.44   4.15  16.95   16
================================  ====  ====  =====  =====  ===

========================================================================================  ======  ======  ======  ======  =====  ======  =======  ======  ======  =====  =====
stage                                                                                     ina fF  inb fF  out fF  vbn fF  st fF  enb fF  vddr fF  vdd fF  vss fF  R vdd  R vss
========================================================================================  ======  ======  ======  ======  =====  ======  =======  ======  ======  =====  =====
stage_p0p42_n0p42_l0p15_fp0p42_fn0p42_fl0p15_t0p42_tl0p5_s0p42_sl0p15_h0p42_hl0p15_f1_g1    1.20    1.43    1.46    1.43   0.74    0.80     1.32    4.27    6.41     18     71
stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g0             1.14    1.36    1.73    2.16   0.60    0.55     2.76    6.88    8.14     21     33
stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1             1.29    1.59    1.92    2.34   0.79    0.69     2.92    7.59    9.60     21     85
========================================================================================  ======  ======  ======  ======  =====  ======  =======  ======  ======  =====  =====

4 The reader's second measurement
=================================

``tests/test_wire_capacitance.py`` extracts two met1 wires 100 um long, 10 um
and 0.14 um wide, with ``signoff extract`` and compares the reader's sums
with the area and perimeter values of met1 in ``sky130A.tech``. The reader
gave 34.7054 fF and 8.48628 fF against 34.705 fF and 8.486 fF by hand. The
ring-load bench of ``doc/ffvco.rst`` section 8 is the second measurement on
a ring node.
