.param mm=1 tia_wire=1
