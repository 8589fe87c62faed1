# Test input: a locked limits file with two rows
[[spec]]
name   = "s21_3p55"
about  = "S21 at 3.55 GHz"

[[spec]]
name   = "s11_band"
about  = "Worst S11 from 3.3 to 3.8 GHz"
