"""attest-rows: a checker for SKY130 standard-cell libraries."""

__version__ = "0.1.0"
