from .filter import Doublet, FilterValues, LoopFilter
from .linear import bandwidth_hz, closed_loop_db, loop_delay, open_loop, peaking_db, step_errors
from .loop import EdgeLoop, Events, LoopParameters, WideWindow, locked_loop, phase_step_response
from .oscillator import BandTable, Pump, quadratic_through
