"""Behavioural loop model."""

from umbrack.model.fit import Fit, fit_blocks
from umbrack.model.run import Case, Result, compile_controller, compile_ring, poll, run_case
