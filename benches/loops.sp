METRA slow loops: low-frequency corner, settling after a light step and DC shift with light, both loops closed
.include ../spice/params.spice
.include ../spice/metra_fe.sp
.include ../spice/metra_amp.sp
.include ../spice/sampler.sp
.include ../benches/parts/photodiode.sp
.include ../benches/parts/loops_body.sp
.end
