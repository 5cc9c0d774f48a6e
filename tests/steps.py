# ==============================================================================
# steps: step waveforms for the synthetic test traces
# ==============================================================================


def square(t, edges, start=0.0):
    """Level after a list of (time, level) steps with 0.1 ns ramps."""
    level = start
    for when, new in edges:
        if t >= when + 0.1e-9:
            level = new
        elif t > when:
            return level + (new - level) * (t - when) / 0.1e-9
        else:
            break
    return level
