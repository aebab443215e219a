<!-- Made by scripts/tables.py. Edit the script and run `make tables` instead of editing this file. -->
# Device and delay tables

These tables are generated with ngspice from the IHP SG13G2 corner libraries. They give the figures that you size devices from, so cite the table and row beside each size in a SPICE file, for example `* 10 uA/um (nmos_l130_tt.csv)`.

Every CSV file begins with one comment line that names the script and the corner, followed by a header row. Skip lines that begin with `#` when you read them.

## Corners

| Corner | MOS | HBT | Resistor | Capacitor | vdd (V) | vcc (V) | Temperature (C) |
|---|---|---|---|---|---|---|---|
| tt | mos_tt | hbt_typ | res_typ | cap_typ | 1.2 | 2.5 | 27 |
| ss_hot | mos_ss | hbt_wcs | res_wcs | cap_wcs | 1.14 | 2.375 | 125 |
| ff_cold | mos_ff | hbt_bcs | res_bcs | cap_bcs | 1.26 | 2.625 | -40 |

## Device tables

Each MOS table holds one device of W = 1 um in one finger at |Vds| = 0.6 V, with the source on the bulk. The rows lie on the E6 series of ID/W up to the current at |Vgs| = vdd of the corner, interpolated from a 1 mV gate sweep. The capacitances and fT come from an AC run at each row's bias, and the script stops if the AC gm or gm/gds differs from the DC sweep by more than 5%.

The npn13G2 table holds one device at Nx = 1 and Vce = 1.0 V, with the emitter and substrate grounded. Its drawn emitter area is 0.063 um2. Self-heating is on in the kit's model (about 11 K/mW at Nx = 1), so the rows at high current include the device's own temperature rise.

| File | Device | Columns |
|---|---|---|
| nmos_l130_CORNER.csv | sg13_lv_nmos at L = 0.13 um against ID/W | id_w_ua_um, vgs_mv, gm_id_per_v, gm_gds, ft_ghz, cgg_ff_um, cdd_ff_um |
| nmos_l260_CORNER.csv | sg13_lv_nmos at L = 0.26 um against ID/W | id_w_ua_um, vgs_mv, gm_id_per_v, gm_gds, ft_ghz, cgg_ff_um, cdd_ff_um |
| pmos_l130_CORNER.csv | sg13_lv_pmos at L = 0.13 um against ID/W | id_w_ua_um, vgs_mv, gm_id_per_v, gm_gds, ft_ghz, cgg_ff_um, cdd_ff_um |
| pmos_l260_CORNER.csv | sg13_lv_pmos at L = 0.26 um against ID/W | id_w_ua_um, vgs_mv, gm_id_per_v, gm_gds, ft_ghz, cgg_ff_um, cdd_ff_um |
| npn13g2_CORNER.csv | npn13G2 at Nx = 1 and Vce = 1.0 V against Ic | ic_ua, jc_ma_um2, vbe_mv, gm_ms, beta, ft_ghz, cin_ff |

CORNER is one of tt, ss_hot, ff_cold.

| Corner | Peak fT of npn13G2 (GHz) | Ic at the peak row (mA) | Vbe at the peak row (mV) |
|---|---|---|---|
| tt | 416 | 2.2 | 930 |
| ss_hot | 287 | 2.2 | 884 |
| ff_cold | 591 | 2.2 | 953 |

## Delay tables

Each delay is taken between 50% crossings on the last full cycle of a transient, and the driving stage and the load are made of the same cells as the measured stage.

inverter_delay.csv holds the kit inverter sg13g2_inv_1 at fan-out 4, with each load driving four more, and a thin-oxide inverter tdc_inv (sg13_lv_nmos 1 um, sg13_lv_pmos 1.6 um, both L = 0.13 um) for the TDC chains. tdc_inv drives one like inverter and an added cparasitic, so the difference between two rows gives the step of a Vernier pair. The input is a 40 ps ramp through 50 ohm into a stage of the same cell.

cml_delay.csv holds an npn13G2 pair (Nx = 1) with rppd loads sized for 300 mV at tt, driven by a like pair and loading a like pair. No emitter followers are used, so each pair is driven at a common mode of vcc less half the swing. The tail is an npn13G2 with 200 mV on its rppd emitter resistor, mirrored from an ideal reference, so the swing follows the rppd corner. Delays are taken between zero crossings of the differential input and output.

| File | Columns |
|---|---|
| inverter_delay.csv | corner, cell, load, tphl_ps, tplh_ps, tp_ps, fall_ps, rise_ps |
| cml_delay.csv | corner, tail_ma, load_ohm, wire_ff, swing_mv, tp_rise_ps, tp_fall_ps, tp_ps, transition_ps |

## Columns

| Column | Meaning |
|---|---|
| id_w_ua_um | drain current per gate width (uA/um) |
| vgs_mv | gate-source voltage magnitude (mV) |
| gm_id_per_v | gm/ID from the DC sweep (1/V) |
| gm_gds | intrinsic gain gm/gds, with gds from drain steps of 10 mV either side |
| ft_ghz | frequency at which the short-circuit current gain (id/ig or ic/ib) falls to 1 (GHz) |
| cgg_ff_um | gate capacitance per width at 1 MHz (fF/um) |
| cdd_ff_um | drain capacitance per width at 1 MHz, junction and overlap (fF/um) |
| ic_ua | collector current (uA) |
| jc_ma_um2 | collector current per drawn emitter area (mA/um2) |
| vbe_mv | base-emitter voltage (mV) |
| gm_ms | transconductance dIc/dVbe (mS) |
| beta | DC current gain Ic/Ib |
| cin_ff | base input capacitance at 1 MHz (fF) |
| corner | corner name |
| cell | inverter, with its NMOS and PMOS widths in um |
| load | fan-out in like cells and added cparasitic |
| tphl_ps | input rising to output falling (ps) |
| tplh_ps | input falling to output rising (ps) |
| tp_ps | mean of the two delays (ps) |
| fall_ps | output fall time, 80% to 20% (ps) |
| rise_ps | output rise time, 20% to 80% (ps) |
| tail_ma | tail current (mA) |
| load_ohm | design value of each rppd load (ohm) |
| wire_ff | cparasitic on each output (fF) |
| swing_mv | single-ended peak-to-peak output (mV) |
| tp_rise_ps | differential input rising to differential output rising (ps) |
| tp_fall_ps | differential input falling to differential output falling (ps) |
| transition_ps | differential output rise time, 20% to 80% (ps) |

## Plots

mos_CORNER.png shows gm/ID, fT and gm/gds against ID/W for the MOS tables of a corner, and npn13g2.png shows fT and Vbe against Ic at every corner.

## Regenerating

Run `make tables` from the repository root. It takes about two minutes and runs one ngspice at a time, with one thread, in build/tables/CORNER. `python3 scripts/tables.py tt` remakes the tables of one corner, and the delay tables, npn13g2.png and this index then hold that corner alone.
