.subckt top_reset xp xn rst vss
.ends top_reset
