# =============================================================================
# benches/carry_path/search.py  shortest capturing period and worst picks
# =============================================================================

import math
from dataclasses import dataclass, field

STEP_PS = 5
MAX_RUNS = 24


class SearchError(Exception):
    pass


@dataclass
class Search:
    """Shortest period, on a grid of step_ps, at which passes(period_ns) holds."""
    passes: object
    step_ps: int = STEP_PS
    max_runs: int = MAX_RUNS
    trials: dict = field(default_factory=dict)

    def run(self, steps):
        if steps in self.trials:
            return self.trials[steps]
        if len(self.trials) >= self.max_runs:
            raise SearchError(f"no period found within {self.max_runs} runs (tried {self.tried()})")
        result = self.passes(steps * self.step_ps / 1000)
        if not isinstance(result, bool):
            raise SearchError(f"a run at {steps * self.step_ps} ps gave {result!r}, not a pass or a fail")
        self.trials[steps] = result
        return result

    def tried(self):
        return ", ".join(f"{steps * self.step_ps} ps {'pass' if ok else 'fail'}"
                         for steps, ok in sorted(self.trials.items()))

    def shortest(self, low_ns, high_ns):
        low = math.floor(low_ns * 1000 / self.step_ps)
        high = math.ceil(high_ns * 1000 / self.step_ps)
        if low < 1 or high <= low:
            raise SearchError(f"bracket {low_ns} to {high_ns} ns holds no step of {self.step_ps} ps")

        # widen the bracket until its ends fail and pass
        while not self.run(high):
            passing = [steps for steps, ok in self.trials.items() if ok and steps > high]
            low, high = high, min(passing) if passing else 2 * high
        while self.run(low):
            if low == 1:
                raise SearchError(f"the path captures at {self.step_ps} ps, so the testbench is not timing it")
            high, low = low, max(1, low // 2)

        # bisection: low always fails, high always passes
        while high - low > 1:
            middle = (low + high) // 2
            if self.run(middle):
                high = middle
            else:
                low = middle

        # Capture need not be monotonic in the period, so every passing trial
        # above the answer must agree with it.
        for steps, ok in self.trials.items():
            if ok != (steps >= high):
                raise SearchError(f"a run at {steps * self.step_ps} ps {'passes' if ok else 'fails'} against "
                                  f"the found {high * self.step_ps} ps ({self.tried()})")
        return high * self.step_ps / 1000


def worst(figures):
    """The largest of named figures, (name, value); a missing or non-finite one fails."""
    figures = list(figures)
    if not figures:
        raise SearchError("no figure to pick the worst from")
    for name, value in figures:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"figure {name} is {value!r}, not a number")
    return max(figures, key=lambda figure: figure[1])
