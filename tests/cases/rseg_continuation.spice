+ vss r1top gout vref
.subckt vref_res
.ends vref_res
