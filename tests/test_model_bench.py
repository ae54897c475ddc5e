"""The model bench's check that each tone run stepped through the levels that LEVELS gives it."""

from types import SimpleNamespace

import numpy as np
import pytest

from euclna.model_bench import LEVELS, check_levels


def runs(**counts):
    return {name: SimpleNamespace(emf=np.ones(counts.get(name, len(levels)))) for name, levels in LEVELS.items()}


def test_runs_with_every_level_pass():
    check_levels(runs())


@pytest.mark.parametrize("name", sorted(LEVELS))
def test_a_run_with_fewer_levels_than_listed_fails(name):
    with pytest.raises(ValueError, match=rf"{name}: the deck stepped through {len(LEVELS[name]) - 2} levels"):
        check_levels(runs(**{name: len(LEVELS[name]) - 2}))
