"""Reduced-order models of on-chip nets and the timing views of their driver cells."""

__version__ = "0.1.0"
