# Small device tables

The four tables hold nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at tt and 27 C, for every device of rx_path and the unit devices of the bias at their own widths and fingers, with currents on a grid of 0.1 V in vgs and vds at vsb of -0.6, 0 and 0.6 V, and capacitances and charges on 0.2 V in vgs and 0.1 V in vds at the generator's four vsb values. They take 2.2 MB. Each was written by `python3 -m ortolan.tables device design/ccls_rx.sizing.yaml FLAVOUR tt_27 tests/cases/tables/FLAVOUR/tt_27.npz --step-v 0.1 --vsb-v=-0.6,0,0.6 --cells rx_path`, and the command is also stored in the file under the key `generator`.

passives.json is build/tables/passives.json of a run of `make tables` with the tt entry alone kept beside `generator` and `devices`, and mismatch.json is build/tables/mismatch.json of the same run, copied whole because it is taken at tt only.

truncated_sweep.txt holds the first 39 lines of the sweep data that ngspice wrote for the nfet_01v8 table above, and the first six values of line 40. op.spice is the deck of the direct operating-point check in tests/test_tables.py.
