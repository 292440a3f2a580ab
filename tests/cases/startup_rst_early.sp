* Power-on reset released before the bias is up: rst follows the supply and falls at 0.2 ms of the 1 ms ramp
vrst rst 0 dc 0 pwl(0 0 0.2m 0.24 0.201m 0)
