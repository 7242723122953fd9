* pad_esd: input pad with esd clamps and pad plate
.subckt pad_esd pad vcc vss
XDup vcc pad vss diodevdd_2kv   ; kit 2 kv clamp to vcc
XDdn vcc pad vss diodevss_2kv   ; kit 2 kv clamp to vss

* the bondpad model is empty, so the pad plate is modelled as its own mim
XCpad pad vss cap_cmim w=10u l=10u   ; tops the pin up to 200 ff at typical
.ends pad_esd
