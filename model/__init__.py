from .filter import FilterValues, LoopFilter
from .linear import bandwidth_hz, closed_loop_db, open_loop, peaking_db, step_errors
from .loop import EdgeLoop, Events, LoopParameters, locked_loop, phase_step_response
from .oscillator import BandTable, Pump, quadratic_through
