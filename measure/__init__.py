"""Measurements on ngspice's written data: loop gain, distortion, start-up, steps, slew and the datasheet's curves."""
