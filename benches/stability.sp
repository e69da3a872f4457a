pixel loop stability and over-trim recovery
vsupply vdd 0 {vdd}

.include ../circuits/dark_sink.sp
.include ../circuits/ctia.sp
.include ../circuits/comparator.sp
.include stability_input.inc
.include stability_sink.inc
.include stability_ctia.inc

* analyses from control lines, because a batch run evaluates only the measurements of its last dot analysis
.control
ac dec 20 1 10g
* the integrator loop is closed for the transient, so that vint holds its level and the
* comparator that loads it stays at rest
alter lctia_break = 1e-9
tran 20n 140u 0 50n
.endc

.end
