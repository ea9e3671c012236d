from parload.solver.reader import Deck, DeckError, Element, Tran, read_deck
from parload.solver.mna import Nonlinear, SolverError, SolverResult, simulate

__all__ = ["Deck", "DeckError", "Element", "Tran", "read_deck", "Nonlinear", "SolverError", "SolverResult", "simulate"]
