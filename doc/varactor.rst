Varactor and pairs on the RF card
=================================

The tank's varactors are sg13_lv_pmos devices with the gate on vtune, source and drain on the tank node and the body on vdd. The netlists write them and both cross-coupled pairs on the kit's RF MOS card (rfmode=1) finger by finger. Each instance is one finger's width with ng=1, the finger count is the kit device's m, which the kit hands to the model's mult, and every finger carries its share of the as, ad, ps and pd of the drawn device. The schematic keeps the kit's pre_layout=1 and the project's extraction writes pre_layout=0. The tail and the mirror stay on the default card.

The figures below are for the first design point's varactor, 164 um in 32 fingers of 5.125 um by 0.5 um, at tt_27. The size is fixed in ``tests/cases/varactor_checks.toml`` and does not follow ``design/vco_core.toml``.

Card parameters
---------------

The hand figures take the following values of the pmos RF card from the SG13G2 lv MOS parameter file, at tt, where the corner factors are 1. The kit's subcircuit sets ngcon=2, and the card leaves xgw at the PSP default of 0.1 um.

==============  ===================================================  ==========================
Parameter       Value                                                Use
==============  ===================================================  ==========================
toxo, toxovo    1.9704 nm at eps_r 3.9, so 17.525 fF/um2             oxide and overlap
lov             25.254 nm, less 8.85 nm at pre_layout=0               overlap length per side
cfrw            (0.101 + 0.12382 pre_layout) fF per um, over ng      outer fringe per side
cjorbot         0.86306 fF/um2, vbir 0.7686 V, p 0.3618              bottom junction
cjorsti         0.031915 fF/um, vbir 1.7036 V, p 0.2548              junction at the STI edge
cjorgat         0.027474 fF/um, vbir 1.399 V, p 0.6475               junction at the gate edge
rshg            20 ohm/sq                                            gate poly
rgo             22 ohm                                               gate resistance offset
==============  ===================================================  ==========================

Three terms depend on how the device is written. cfrw is divided by ng. dlq, the length offset of the charge model, gains 33.9 nm when ng is under 3. PSP adds ng times rgo to the gate resistance of each of the ng fingers, so an instance carries rgo once whatever its finger count, and the finger form, one finger repeated by m, carries rgo / m. ``test_card_constants_are_the_kits`` fails when the kit's text of any of these values changes.

Series resistance
-----------------

The point is the varactor in strong inversion: gate at 0 V, source, drain and body at 1.2 V, at 2.6 GHz. The measured series resistance is Re(1/Y) of the varactor.

The hand figure adds the channel and the gate poly. The channel's sheet resistance is 1/(mu Cox V_ov) with mu Cox = 69.03 uA/V2 and V_th = 0.374 V, the pmos entry of the device fit at tt_27, which gives 17.5 kohm/sq at 0.826 V of overdrive. A finger contacted at both ends presents a twelfth of its channel resistance, so the 32 fingers add R_sq L / (12 W) = 4.455 ohm with W = 164 um. PSP's gate with two contacts is rshg (W_f / (3 ngcon) + xgw) / (ngcon L) per finger, 19.08 ohm, or 0.596 ohm for 32 fingers. The hand figure is 5.05 ohm. It leaves rgo out, because rgo belongs to the instance and not to the poly. The fixture's mu Cox comes from 0.13 um devices in saturation and carries their velocity saturation, so the hand channel figure of the 0.5 um varactor is expected to read high.

The bound, set before the first run, is 0.6 to 1.6 times the hand figure.

==================  ==========  ========  ============
Form                pre_layout  R (ohm)   R / hand
==================  ==========  ========  ============
finger by finger    0           3.813     0.755
finger by finger    1           3.485     0.690
ng=32, no m         0           25.54     5.06
ng=32, no m         1           24.95     4.94
==================  ==========  ========  ============

Capacitance
-----------

Cmax and Cmin are the largest and the least capacitance at 10 MHz while vtune is swept from 0 to 1.2 V in steps of 0.05 V, with source and drain at 1.2 V or at 0.6 V and the body at 1.2 V.

The hand figure of the finger form has four parts. The oxide over the channel is Cox W (L - 2 L_ov) and the overlap 2 Cox W L_ov, which together are Cox W L = 1437 fF. The outer fringe is 2 cfrw W with ng=1. The junction takes the drawn device's diffusion: the bottom over as + ad = 65.4 um2, the STI edge over ps + pd less the two gate edges, 46.0 um, and the gate edge over 2 W = 328 um, each at (1 + V_R / vbir)^-p for a reverse bias V_R. Cmax is the sum of the four parts and Cmin the sum without the oxide. The depletion capacitance under the gate, in series with the oxide, is left out of Cmin. The bound is the same as for the resistance.

==========  ===========  ==========  ==========  ======  ==========  ==========  ======
pre_layout  Source and   Cmax (fF)   Hand (fF)   Ratio   Cmin (fF)   Hand (fF)   Ratio
            drain (V)
==========  ===========  ==========  ==========  ======  ==========  ==========  ======
0           1.2          1249        1537        0.812   194.6       194.3       1.001
1           1.2          1421        1578        0.900   287.3       285.8       1.005
0           0.6          1046        1524        0.686   168.7       181.7       0.928
1           0.6          1203        1565        0.769   255.1       273.2       0.933
==========  ===========  ==========  ==========  ======  ==========  ==========  ======

At 0.6 V the gate is at most 0.6 V below the source at vtune 0 and the body, 0.6 V above the source, raises the threshold, so the sweep ends short of full inversion. The hand figure assumes an inverted channel, and Cmax reads lowest against it there.

The ng form
-----------

The ng form writes the whole width with ng=32 and no m, with the drawn device's as, ad, ps and pd. At the point of the series resistance:

==========  ==========================  ==========================
pre_layout  Finger by finger            ng=32, no m
==========  ==========================  ==========================
0           3.813 ohm, 1249 fF          25.54 ohm, 1131 fF
1           3.485 ohm, 1421 fF          24.95 ohm, 1260 fF
==========  ==========================  ==========================

The capacitance is read at 10 MHz. The finger form is the one signed off, because its series resistance lies within the bound of the hand figure of channel and gate, while the ng form reads about five times the hand figure. The difference between the two forms, 21.7 ohm at pre_layout=0 and 21.5 ohm at 1, is rgo taken once by the ng instance against rgo / 32 in the finger form, 21.3 ohm. The ng form holds 9 to 11% less capacitance at vtune 0. Its cfrw is divided by 32 and its dlq lacks the offset for ng under 3, which by the values above and Cox W for the length offset account for about 130 fF at pre_layout=0 and 170 fF at 1, against the 118 and 161 fF measured.

m against separate instances
----------------------------

One AC run of the finger form with m=32 and one of 32 instances of one finger each, with the same share of the diffusion on every finger, read 3.8125 ohm and 1.2487 pF at the point (pre_layout=0). The two runs agree in all twelve printed digits, and the test holds them within 1%.

Pairs
-----

The device fit takes the pairs' drain-side and gate-side capacitance grids on the same finger form at both pre_layout values (Equation model, Device fit). Over the grid and the seven corners the schematic's form reads 1.37 to 1.57 times the extracted form's capacitance for the NMOS pair and 1.57 to 1.77 times for the PMOS pair. lov, dlq and cfrw all move with pre_layout on this card. The equation model takes the extracted form unless its caller asks for pre_layout=1.

Runs
----

The figures of the three checks and of the m run were printed by ``.venv/bin/python -m pytest -q -s -m slow tests/test_varactor_card_checks.py`` on 2026-12-25 near 13:20 UTC, on commit bb5ee1a with the changes that add this document. The nine slow tests ran in about 2 s and hold each figure to its bound. The pair ratios were read from ``models/sg13g2_lv_fit.toml`` as ``make fit`` wrote it in the same session.
