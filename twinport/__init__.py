"""Measurement code of the Lakeside-Twinport SRAM macro."""
