"""Measurement code of the lynstage pipeline stage."""
