"""`itsel chain CELL --stages N --corner C`: the toggle rate of N extracted
cells in series (:mod:`itsel.chain.bench`: the method, the plan of a run and
the deck; :mod:`itsel.chain.judge`: reading a run's samples;
:mod:`itsel.chain.search`: the search, the result, the separate check)."""
from .bench import (GENEROUS_NS, SHORTEST_NS, DEFAULT_STEPS, MIN_STAGES, MAX_STAGES, MIN_BITS, SAMPLE_BEFORE,
                    LOW_FRACTION, HIGH_FRACTION, GAP, LEAD_NS, CLEAR_RELEASE_NS, EDGE_PS, POINTS_PER_PERIOD,
                    CHECK_MARGIN, BUFFER, BUFFER_SIZES, LEAVES_PER_SIZE, LEAF_SIZE, DATA_SIZE, LEDGER_STAGE,
                    CHECK_STAGE, KitGate, kit_gate, root_size, pattern_bit, Sample, ChainPlan, ChainBench)
from .judge import (Verdict, level, judge, read_wrdata, crossings, wave_judge, meas_judge)
from .search import (Trial, simulate, Search, search, rate_text, ChainResult, chain_netlist, resolve, run_chain,
                     ChainCheck, check_chain)

__all__ = ["GENEROUS_NS", "SHORTEST_NS", "DEFAULT_STEPS", "MIN_STAGES", "MAX_STAGES", "MIN_BITS", "SAMPLE_BEFORE",
           "LOW_FRACTION", "HIGH_FRACTION", "GAP", "LEAD_NS", "CLEAR_RELEASE_NS", "EDGE_PS", "POINTS_PER_PERIOD",
           "CHECK_MARGIN", "BUFFER", "BUFFER_SIZES", "LEAVES_PER_SIZE", "LEAF_SIZE", "DATA_SIZE", "LEDGER_STAGE",
           "CHECK_STAGE", "KitGate", "kit_gate", "root_size", "pattern_bit", "Sample", "ChainPlan", "ChainBench",
           "Verdict", "level", "judge", "read_wrdata", "crossings", "wave_judge", "meas_judge", "Trial",
           "simulate", "Search", "search", "rate_text", "ChainResult", "chain_netlist", "resolve", "run_chain",
           "ChainCheck", "check_chain"]
