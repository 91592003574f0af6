"""Measurement code for the Fesk track-and-hold benches."""

from .spectrum import RecordError, Spectrum, analyse, check_record, read_record

__all__ = ["RecordError", "Spectrum", "analyse", "check_record", "read_record"]
