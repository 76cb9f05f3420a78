# Detector bench over 20 mismatch samples at tt

Written by make detector-seeds from its signoff sim run on the schematic, which exited with status 0. The lines below are the range of each figure over the samples, then the verdict on each row.

```
detector tt: vpeak=1.0123..1.0124, tnear1=0.0019389, tnear2=0.0019611, tfire=0.0020331, vfire=1.0067, tfall2=0.00050476, fall1_max=1.4378e-05, peak2_max=1.4372e-05, fall2_max=2.7, idet=-3.2525e-08, thold=0.00021776, thold_fall=0.00021776, flags_before=3.0507e-06, flags_after=4.1371e-10, flags_up_max=0.08647, ioff_cleared=-1.406e-08, ioff_held=-1.4131e-08, ioff_up=-1.3974e-08, ioff_nobias=-8.7745e-10, ioff_peak=-6.4906e-07, error_pct=0.55534, fire_us=83.085, fall_ok=1, fall_us=299.76, hold_us=12.759, hold_fall_us=12.759, rise_clean=1, idet_na=32.525, flags_off_max_v=0.08647, ioff_bias_na=14.131 and 2 more
detector tt mismatch: vpeak=1.0123..1.0124(sigma 5.4e-07), tnear1=0.0019388..0.0019389(sigma 3.01e-08), tnear2=0.0019611..0.0019612(sigma 2.56e-08), tfire=0.0019656..0.0021(sigma 3.06e-05), vfire=0.99411..1.0122(sigma 0.00466), tfall2=0.00046371..0.00058473(sigma 2.79e-05), fall1_max=1.3894e-05..1.4727e-05(sigma 1.83e-07), peak2_max=1.4114e-05..1.4723e-05(sigma 1.82e-07), fall2_max=2.7, idet=-4.113e-08..-2.9832e-08(sigma 2.92e-09), thold=0.00021584..0.00022045(sigma 1.44e-06), thold_fall=0.00021572..0.00022051(sigma 1.24e-06), flags_before=3.0365e-06..3.0877e-06(sigma 1.44e-08), flags_after=4.1324e-10..4.278e-10(sigma 4.2e-12), flags_up_max=0.075234..0.11191(sigma 0.00887), ioff_cleared=-1.5655e-08..-1.1831e-08(sigma 1.14e-09), ioff_held=-1.5709e-08..-1.1952e-08(sigma 1.13e-09), ioff_up=-1.6047e-08..-1.1182e-08(sigma 9.92e-10), ioff_nobias=-8.7756e-10..-8.7726e-10(sigma 8.22e-14), ioff_peak=-6.5796e-07..-6.3659e-07(sigma 6.56e-09), error_pct=0.019657..1.8017(sigma 0.46), fire_us=15.594..149.99(sigma 30.6), fall_ok=1, fall_us=258.71..379.73(sigma 27.9), hold_us=10.838..15.451(sigma 1.44), hold_fall_us=10.724..15.511(sigma 1.24), rise_clean=1, idet_na=29.832..41.13(sigma 2.92), flags_off_max_v=0.075234..0.11191(sigma 0.00887), ioff_bias_na=12.174..16.047(sigma 0.973) and 2 more
row detector_error, met on the schematic: 0.555342 % (at most 5) at tt
row detector_fall, met on the schematic: 1 (at least 1) at tt
row detector_rise_clean, met on the schematic: 1 (at least 1) at tt
row detector_hold, met on the schematic: 12.7595 us (at least 3.75) at tt
row detector_error_mismatch, met on the schematic: 1.80173 % (at most 5) at tt sample 15; 20 values from 0.019657 to 1.8017
row detector_rise_clean_mismatch, met on the schematic: 1 (at least 1) at tt sample 1; 20 values from 1 to 1
```
