METRA slow loops with the TIA's input and RGC wire loads doubled: low-frequency corner, settling after a light step and DC shift with light
.include ../spice/params.spice
.include ../spice/metra_fe.sp
.include ../spice/metra_amp.sp
.include ../spice/sampler.sp
.include ../benches/parts/photodiode.sp
.include ../benches/parts/loops_body.sp

* params.spice sets tia_wire=1, and the last .param wins
.param tia_wire=2
.end
