.subckt bootstrap in out on vdd vss
.ends bootstrap
