# ------------------------------------------------------------------------------
# conftest.py
# Order of test modules across the workers
# ------------------------------------------------------------------------------

# Each module runs whole on one worker, so that its shared simulations run
# once. The modules with the longest simulations are handed out first, so
# that no worker starts one of them while the other is nearly done.
LONGEST_FIRST = (
    "test_delay_liberty.py",
    "test_sizes.py",
    "test_div2_constraint_sim.py",
    "test_model_sections.py",
    "test_periodbench.py",
    "test_latch_study.py",
    "test_div2_static.py",
    "test_probe_step_cost.py",
    "test_div2_energy.py",
    "test_flop_char.py",
    "test_delaybench.py",
    "test_div2_clear_sim.py",
    "test_div2_settled_ss.py",
    "test_lef_script.py",
    "test_openroad_cells.py",
    "test_neighbours.py",
)


def pytest_collection_modifyitems(items):
    rank = {name: place for place, name in enumerate(LONGEST_FIRST)}
    items.sort(key=lambda item: rank.get(item.path.name, len(rank)))
