"""Maucap's noise budget."""

# numpy only: the resolution post runs under the system python3

from .resolution import mdc  # noqa: F401
