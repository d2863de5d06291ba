"""Measurements of the driver's figures from ngspice's wrdata files (product code, with tests in tests/)."""
