* Start-up case that lost its vrst line, which the start-up test refuses
vin inp inn dc 0
