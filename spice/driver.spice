.subckt driver in out vrefp vss
.ends driver
