"""ngspice runner for the bench tests"""

from maglatchlib.ngspice import SpiceError, read_figures, run_deck

__all__ = ["SpiceError", "read_figures", "run_ngspice"]


def run_ngspice(folder, deck, params=None, netlist=None):
    """Run a deck at tt, 27 C and 1.2 V in folder, and return what ngspice printed."""
    return run_deck(folder, deck, netlist=netlist, params=params)
