[design]
name = "dtc8"
kit = "ihp-sg13g2

[switch
devices = 4
