* known flags and rails for the measurement lines of benches/on_events.sp
* The test writes the sources in place of the SOURCES marker and splices the bench's lines that
* follow its transient in place of the MEASUREMENT marker. xdut holds each rail's pgcmp output,
* as witra_core does.
.param vka=1.2
.csparam half={vka / 2}

* SOURCES

.control
tran 250n 470u
* MEASUREMENT
.endc
.end
