"""Release 2 drivers: cells characterised in ngspice and written as Liberty."""
