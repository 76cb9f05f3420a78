* bench transducer, inductor and storage around the macro's pads
.param period=3.5m ipz=20u cpz=22n
.param lind=100u rind=3.4
.csparam vcore={vdd_core} src_start={src_delay}
.param rsto=0.2 csto=10u

* TRANSDUCER
* Current from PB into PA. The phase sets when the current crosses zero rising.
cpz PA PB {cpz}
ipz PB PA sin(0 {ipz} {1/period} {src_delay} 0 {src_phase})
* pad and bond-wire loads, estimated 2 pF each
cpa PA 0 2p
cpb PB 0 2p

* INDUCTOR
vlmeter LX lx1 0
lind lx1 lx2 {lind}
rind lx2 LY {rind}
clx LX 0 2p
cly LY 0 2p

* STORAGE
* Source with its series resistance and decoupling; VCTL is taken from the same storage node.
* Every run starts from zero with uic and the storage source ramps up over the first 10 us.
vsto sto_src 0 pwl(0 0 10u {sto_level})
rsto sto_src sto {rsto}
csto sto 0 {csto}

* STORAGE AMMETERS
* Currents into VSTO and VCTL are read across 1 mohm. A 0 V source here
* stopped a run where its few nanoamps change sign at picosecond steps.
rstometer sto VSTO 1m
rctlmeter sto VCTL 1m
