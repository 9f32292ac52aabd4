"""Measurements on ngspice's written data: loop gain, distortion, start-up, steps and slew."""
