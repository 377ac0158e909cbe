# ==============================================================================
# balsa/__init__.py: the converter's measurement package
# ==============================================================================
"""Codes, missing codes, DNL, SNDR, wake cycles, flow reports, decks, trust check."""
