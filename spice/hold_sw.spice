.subckt hold_sw sp sn holdb vrefp
.ends hold_sw
