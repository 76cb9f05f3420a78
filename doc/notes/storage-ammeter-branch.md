# Storage ammeter stopped the run at the end of a dump

A development run of the harvest bench stopped at 2197.5 us, at the end of DUMP, with timestep too small on the branch of the 0 V source that measured the storage current. About 3 nA flowed through it there and changed sign between picosecond steps, which the branch's current tolerance under abstol 1e-13 could not follow.

The storage and control currents are now read as the drop across 1 mohm resistors (`rstometer`, `rctlmeter` in benches/source.sp) instead of 0 V sources. A development run with them went past that point, and their currents agreed with the drop across the storage resistance within 0.2%.
