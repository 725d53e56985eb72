"""Drawing of the layout with klayout.db. Only rules.py runs without klayout."""
