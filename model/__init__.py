"""Shalor loop model"""

from model.parameters import ParameterError, Parameters
from model.design import DESIGN
from model.loop import Loop
from model.transfer import step_response
from model import fit, transfer

__all__ = ["DESIGN", "Loop", "ParameterError", "Parameters", "fit", "step_response", "transfer"]
