"""Maucap's noise budget: the paper's closed forms and series (forms), the noise held when S_B
opens (held), the one resolution function that the bench's post and the budget share
(resolution), the design's numbers (design), the sizing table (sizing), the plot (plot) and the
.noise data reader (noisefile).  numpy only (the post runs under the system python3)."""

from .resolution import mdc  # noqa: F401
