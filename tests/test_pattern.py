from khurep import pattern


def test_every_cycle_after_the_opening_idle_ones_is_an_access():
    cycles = pattern.cycles()
    assert [cycle.op for cycle in cycles[:pattern.IDLE_CYCLES]] == ["idle"] * pattern.IDLE_CYCLES
    assert all(cycle.op in ("write", "read") for cycle in cycles[pattern.IDLE_CYCLES:])


def test_reads_follow_the_writes_in_order_four_slots_late():
    cycles = pattern.cycles()
    writes = [index for index, cycle in enumerate(cycles) if cycle.op == "write"]
    reads = [index for index, cycle in enumerate(cycles) if cycle.op == "read"]
    assert len(reads) == len(writes) == len(pattern.writes())
    stored = {}
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            stored[cycle.address] = cycle.data
        elif cycle.op == "read":
            assert cycle.data == stored[cycle.address]
    for write, read in zip(writes, reads):
        assert (cycles[write].address, cycles[write].data) == (cycles[read].address, cycles[read].data)
        assert read - write > pattern.READ_LAG


def test_words_cover_every_row_and_column_and_both_passes():
    written = pattern.writes()
    assert {address >> 2 for address, _ in written} == set(range(16))
    assert {address & 3 for address, _ in written} == set(range(4))
    half = len(written) // 2
    assert [data ^ 0xF for _, data in written[:half]] == [data for _, data in written[half:]]


def test_first_read_finds_the_read_of_an_address():
    index = pattern.first_read(46)
    cycle = pattern.cycles()[index]
    assert (cycle.op, cycle.address) == ("read", 46)
    assert pattern.cycles()[index - 1].op == "write"
