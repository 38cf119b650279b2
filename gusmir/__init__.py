"""GUSMIR model: the channel's code from its block runs ."""
