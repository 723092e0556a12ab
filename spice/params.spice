* Nothing analog is drawn on this kit, so the sign-off runs with the TIA's input and RGC wire loads
* doubled (tia_wire=2) as the stand-in for layout; make single-loads runs a copy with them as drawn.
.param mm=1 tia_wire=2
