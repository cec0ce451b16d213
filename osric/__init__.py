"""OSRIC: order-reduced stage RC interconnect checker."""

__version__ = "0.1.0"
