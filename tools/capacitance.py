"""Held-node and buffer input capacitance"""

from tools.decks import TB, common_values, fill, given_cells, run

BUFFER_LEVELS = [0.15, 0.45, 0.75]
BUFFER_FIGURES = [f"c_buffer_{state}_{round(level * 100):03d}" for state in ("off", "on") for level in BUFFER_LEVELS]


def capacitance(env):
    """Held-node capacitance in hold and the buffer's input capacitance, from AC runs."""
    given_cells(env, ["taulis_core", "taulis_buffer"])
    text = fill(TB / "capacitance.sp", common_values(env))
    return run("capacitance", text, env["SIGNOFF_DIR"], ["c_hold_ff", "c_hold_on_ff", *BUFFER_FIGURES])
