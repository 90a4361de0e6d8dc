# Dask executor tests

import pytest
from distributed import Client, LocalCluster

from pinmargin.jobs import Runner
from pinmargin.netlist import CellNetlist
from pinmargin.ring.oscillator import Condition, Ring
from pinmargin.spice import Simulator

SHIFTS_MV = (0, 5, 10, 15)


def ring_decks(kit):
    cell = CellNetlist.from_file(kit.netlist("R"), "NAND2xp33_ASAP7_75t_R")
    ring = Ring("pbti", cell, 11, str(kit.models("tt")))
    return [
        ring.transient_deck("sensitive", Condition(1.0, 125), {"M0": mv * 1e-3}, 2e-9, 1, 2, 4, f"dask {mv} mV")
        for mv in SHIFTS_MV
    ]


@pytest.mark.spice
def test_local_cluster_matches_process_pool(kit, tmp_path):
    simulator = Simulator(str(kit.osdi()))
    decks = ring_decks(kit)

    # Run the decks on two workers of two threads each
    with LocalCluster(n_workers=2, threads_per_worker=2, processes=True, host="127.0.0.1",
                      dashboard_address=None) as cluster, Client(cluster) as client:
        executor = client.get_executor()
        with Runner(simulator, build=tmp_path / "dask", executor=executor, quiet=True) as remote:
            remote_results = remote.run(decks, label="dask")

        # Check that closing the runner left the client's executor running
        assert remote.pool is None
        assert executor.submit(sum, (1, 2)).result() == 3

    # Run the same decks on the local process pool
    with Runner(simulator, build=tmp_path / "local", jobs=4, quiet=True) as local:
        local_results = local.run(decks, label="local")

    # Compare every result and the emptied run folders
    assert (remote.simulated, local.simulated) == (4, 4)
    assert remote_results == local_results
    frequencies = [result["freq"] for result in local_results]
    assert frequencies == sorted(frequencies, reverse=True)
    assert len(set(frequencies)) == 4
    for build in ("dask", "local"):
        assert not any((tmp_path / build / "runs").iterdir())
