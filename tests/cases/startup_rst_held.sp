* Power-on reset never released: rst follows the supply up and stays high, with a DC value of 0 so that the operating point is the released one
vrst rst 0 dc 0 pwl(0 0 {tramp} {vdd})
