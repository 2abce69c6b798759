"""ITSEL layout: deterministic klayout.db generator, contexts, ring check, damage."""
from .context import ContextResult, make_context
from .generator import CellPlan, Island, LayoutResult, Mos, build_layout
from .rings import RingResult, check_rings

__all__ = ["build_layout", "make_context", "check_rings", "LayoutResult", "ContextResult",
           "RingResult", "CellPlan", "Island", "Mos"]
