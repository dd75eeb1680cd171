"""KLARA loss and error model: fitted blocks integrated cycle by cycle."""
