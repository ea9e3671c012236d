import shutil

import pytest

from parload.char import build as char_build
from parload.config import ROOT, load_cell_config
from parload.limits import slew

CONFIG = load_cell_config()
CELLS = CONFIG.full_names(CONFIG.char_cells)
CORNERS = list(CONFIG.corners)

# the specification's bound on the table check, a share of max_transition
BOUND_PCT = 5.0


@pytest.fixture(scope="module")
def char(tmp_path_factory):
    # the sample's char stage in a build of its own, seeded with the checkout's caches where the sample
    # build has run, so that the test neither writes into build/ nor repeats its runs
    build = tmp_path_factory.mktemp("limits_stage")
    for folder in ("char", "kitlib", "limits"):
        if (ROOT / "build" / folder).is_dir():
            shutil.copytree(ROOT / "build" / folder, build / folder,
                            ignore=shutil.ignore_patterns("runs", "runs-*", "*.md", "summary.json"))
    return char_build.run(build, sample=True)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_slew_limited_load_against_the_nldm_table(char, cell, corner):
    plan_ = char.plans[cell, corner]
    model = char.models[cell, corner]
    found = slew.search(plan_, model)
    check = slew.nldm_check(model, found.pin, found.load_f)
    assert abs(check["error_pct"]) <= BOUND_PCT, (
        f"{cell} at {corner}: the tables give {check['transition_s'] * 1e12:.1f} ps ({check['edge']}, "
        f"{check['group']}) at the slew-limited load {found.load_f * 1e15:.2f} fF, {check['error_pct']:+.2f}% of "
        f"max_transition {check['max_transition_s'] * 1e12:.1f} ps")
    assert found.load_f == min(edge.load_f for edge in found.edges.values())
