# Phase-domain model of the loop
from .params import Converter, Corner, Divider, FitError, Logic, Oscillator, validate
