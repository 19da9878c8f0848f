"""sawlm measurement code: PRBS7 pattern, eye extractor and code trim."""

from .eye import Eye, EyeError, extract, read_wrdata, rlm
from .prbs import pam4_symbols, prbs7
from .trim import PALINDROME, TrimError, choose_pair_fit, choose_pair_full, choose_pga, read_levels

__all__ = [
    "Eye", "EyeError", "extract", "read_wrdata", "rlm",
    "pam4_symbols", "prbs7",
    "PALINDROME", "TrimError", "choose_pair_fit", "choose_pair_full", "choose_pga", "read_levels",
]
