"""kaybandpass measurement package"""

from .dac import SymbolCharges, charge, clock_charges, mismatch, symbol_charges
from .raw import MissingVariableError, RawFileError, RawPlot, read_raw, read_vectors
from .resonance import Resonance, ResonanceError, fit_bandpass, ringing
from .spectrum import SndrResult, ToneFit, bipolar, blackman_harris, fit_tone, power_spectrum, sndr
from .trim import TrimError, TrimResult, Worst, search, worst_case
