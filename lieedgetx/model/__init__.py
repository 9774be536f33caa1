"""Hybrid link model of the transmitter, after "Comparison of Two Statistical Methods for High Speed
Serial Link Simulation" (M. Shimanouchi, M. P. Li, H. Wu, DesignCon 2013), sections 4.1 and 4.2."""

from .characterise import characterise
from .eye import plot_bathtub, statistical_eye
from .link import Link, StepResult
from .parameters import ModelError, Parameters
from .response import far_end_wave, tap_currents
