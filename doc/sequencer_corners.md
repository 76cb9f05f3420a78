# Sequencer netlist at tt, ss_cold and ff_hot

Written by make sequencer-corners from its signoff sim run on the schematic, which exited with status 0. CI runs the same bench at ss_hot. The lines below are the figures that the bench printed at each corner that finished, then the verdict on each row.

```
sequencer_netlist tt: req_reset=5.6279e-07, t_sax=2.2193e-06, t_nx=2.5943e-06, pbat_width=1.8743e-07, chg_width=9.9996e-07, az_width=2.5e-07, drain_clocks=6.0005, chg_clocks=15.999, az_clocks=3.9999, pbat_ns=187.43, req_in_reset=0, hold_n_reached=1, clocks=38, icarus_mismatches=0, cpu_s=692
sequencer_netlist ss_cold: req_reset=6.2756e-07, t_sax=2.2196e-06, t_nx=2.5946e-06, pbat_width=1.8739e-07, chg_width=9.9996e-07, az_width=2.5e-07, drain_clocks=6.0011, chg_clocks=15.999, az_clocks=3.9999, pbat_ns=187.39, req_in_reset=0, hold_n_reached=1, clocks=38, icarus_mismatches=0, cpu_s=666
sequencer_netlist ff_hot: req_reset=2.791e-06, t_sax=2.2191e-06, t_nx=2.5941e-06, pbat_width=1.8745e-07, chg_width=9.9998e-07, az_width=2.5e-07, drain_clocks=6.0004, chg_clocks=16, az_clocks=4.0001, pbat_ns=187.45, req_in_reset=0, hold_n_reached=1, clocks=38, icarus_mismatches=0, cpu_s=636
row sequencer_drain, met on the schematic: 6.00109 clocks (at least 5.9, at most 6.1) at ss_cold; 3 values from 6.0004 to 6.0011
row sequencer_auto_zero, met on the schematic: 3.99992 clocks (at least 3.9, at most 4.1) at tt; 3 values from 3.9999 to 4.0001
row sequencer_charge_check, met on the schematic: 15.9993 clocks (at least 15.9, at most 16.1) at ss_cold; 3 values from 15.999 to 16
row sequencer_phases, met on the schematic: 1 (at least 1) at tt; 3 values from 1 to 1
row sequencer_reset_clock, met on the schematic: 0 (at most 0) at tt; 3 values from 0 to 0
row sequencer_icarus_view, met on the schematic: 0 (at most 0) at tt; 3 values from 0 to 0
```
