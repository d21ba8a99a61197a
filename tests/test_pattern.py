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


def test_random_pattern_writes_every_word_then_reads_every_word():
    cycles = pattern.random_cycles(15)
    assert [cycle.op for cycle in cycles[:pattern.IDLE_CYCLES]] == ["idle"] * pattern.IDLE_CYCLES
    writes = cycles[pattern.IDLE_CYCLES:pattern.IDLE_CYCLES + pattern.WORDS]
    reads = cycles[pattern.IDLE_CYCLES + pattern.WORDS:pattern.IDLE_CYCLES + 2 * pattern.WORDS]
    assert all(cycle.op == "write" for cycle in writes)
    assert all(cycle.op == "read" for cycle in reads)
    assert sorted(cycle.address for cycle in writes) == list(range(64))
    assert sorted(cycle.address for cycle in reads) == list(range(64))
    assert [cycle.address for cycle in writes] != list(range(64))
    assert [cycle.address for cycle in reads] != [cycle.address for cycle in writes]
    assert len(cycles) == pattern.IDLE_CYCLES + 2 * pattern.WORDS + pattern.MIXED_CYCLES


def test_random_reads_expect_the_last_word_written():
    cycles = pattern.random_cycles(15)
    stored = {}
    for cycle in cycles:
        assert 0 <= cycle.address < 64 and 0 <= cycle.data < 16
        if cycle.op == "write":
            stored[cycle.address] = cycle.data
        elif cycle.op == "read":
            assert cycle.data == stored[cycle.address]
    mixed = cycles[-pattern.MIXED_CYCLES:]
    assert {"write", "read"} <= {cycle.op for cycle in mixed}
    assert len({cycle.data for cycle in cycles if cycle.op == "write"}) > 8


def test_random_pattern_follows_its_seed_alone():
    assert pattern.random_cycles(15) == pattern.random_cycles(15)
    assert pattern.random_cycles(15) != pattern.random_cycles(16)
