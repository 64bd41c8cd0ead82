"""SPANLO small-signal model of gain and noise."""
