# Channel entries of a design file, with a load that no default would give
set channel.load_ff 1234.5
set channel.supply_ua 5.853
