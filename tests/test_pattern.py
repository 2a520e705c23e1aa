import pytest

from rfmeas import pattern, sequence
from rfmeas.wrdata import MeasurementError
from tests.waves import port_record, write_wrdata

VDD = 1.2


def run(tmp_path, name="pattern", **options):
    cycles, start = sequence.SEQUENCES[name]()
    write_wrdata(tmp_path / pattern.WAVES, port_record(cycles, start, VDD, **options))
    return pattern.measure(tmp_path, name, VDD)


def test_correct_reads_give_no_error(tmp_path):
    errors, misses = run(tmp_path)
    assert errors == 0 and misses == []


def test_each_wrong_bit_counts_once(tmp_path):
    errors, misses = run(tmp_path, override={(20, "a", 1): 0.0 if sequence.checkerboard(2)[1] else VDD,
                                             (41, "b", 3): 0.6})
    assert errors == 2
    assert any("cycle 41 port b bit 3" in miss for miss in misses)


def test_a_read_later_than_the_sample_is_an_error(tmp_path):
    assert run(tmp_path, delay=3.5e-9)[0] == 0
    assert run(tmp_path, delay=4.5e-9)[0] > 0


def test_swapped_ports_are_caught(tmp_path):
    cycles, start = sequence.pattern(), {}
    waves = port_record(cycles, start, VDD)
    for bit in range(sequence.BITS):
        waves[f"a_dout{bit}"], waves[f"b_dout{bit}"] = waves[f"b_dout{bit}"], waves[f"a_dout{bit}"]
    write_wrdata(tmp_path / pattern.WAVES, waves)
    assert pattern.measure(tmp_path, "pattern", VDD)[0] > 0


def test_same_word_write_is_left_out_for_port_b(tmp_path):
    # port B reads the row that port A writes in cycle 0; that bit is undefined
    assert run(tmp_path, override={(0, "b", 0): 0.6})[0] == 0
    checks = sequence.expected(sequence.pattern())
    assert not any(c.cycle == 0 and c.port == "b" for c in checks)
    assert any(c.cycle == 1 and c.port == "b" for c in checks)


def faulty_reads(cycles, port_a_row, port_b_row):
    """Bits that each port reads from an array whose decoders map rows as given."""
    array = {row: None for row in range(sequence.ROWS)}
    reads = {}
    for index, cycle in enumerate(cycles):
        if cycle.a_read is not None:
            word = array[port_a_row(cycle.a_read)]
            reads.update({(index, "a", bit): word and word[bit] for bit in range(sequence.BITS)})
        if cycle.b_read is not None:
            word = array[port_b_row(cycle.b_read)]
            reads.update({(index, "b", bit): word and word[bit] for bit in range(sequence.BITS)})
        if cycle.a_write is not None:
            array[port_a_row(cycle.a_write)] = cycle.a_data
    return reads


def decoder_faults():
    """Every row selecting one other row, and every address bit stuck, on either port."""
    faults = []
    for wrong in range(sequence.ROWS):
        for chosen in range(sequence.ROWS):
            if wrong != chosen:
                faults.append(lambda row, w=wrong, c=chosen: c if row == w else row)
    for bit in range(4):
        for level in (0, 1):
            faults.append(lambda row, b=bit, v=level: (row & ~(1 << b)) | (v << b))
    return faults


def test_every_decoder_fault_misreads():
    cycles = sequence.pattern()
    checks = sequence.expected(cycles)
    print(f"checking {len(decoder_faults())} decoder faults on each port")
    for port in "ab":
        for fault in decoder_faults():
            same = (lambda row: row)
            reads = faulty_reads(cycles, fault if port == "a" else same, fault if port == "b" else same)
            assert any(reads[(c.cycle, c.port, c.bit)] != c.value for c in checks)


def test_pattern_reads_both_words_on_both_ports():
    cycles = sequence.pattern()
    words = {}
    for check in sequence.expected(cycles):
        cycle = cycles[check.cycle]
        row = cycle.a_read if check.port == "a" else cycle.b_read
        words.setdefault((check.cycle, check.port, row), {})[check.bit] = check.value
    seen = {(port, row, tuple(bits[bit] for bit in range(sequence.BITS)))
            for (_cycle, port, row), bits in words.items()}
    for port in "ab":
        for row in range(sequence.ROWS):
            assert (port, row, sequence.checkerboard(row)) in seen
            assert (port, row, sequence.checkerboard(row, inverted=True)) in seen


def test_missing_clock_edge_fails(tmp_path):
    cycles = sequence.pattern()
    waves = port_record(cycles[:-1], {}, VDD)
    write_wrdata(tmp_path / pattern.WAVES, waves)
    with pytest.raises(MeasurementError):
        pattern.measure(tmp_path, "pattern", VDD)


def test_missing_output_or_file_fails(tmp_path):
    cycles = sequence.pattern()
    waves = port_record(cycles, {}, VDD)
    del waves["b_dout2"]
    write_wrdata(tmp_path / pattern.WAVES, waves)
    with pytest.raises(MeasurementError):
        pattern.measure(tmp_path, "pattern", VDD)
    (tmp_path / pattern.WAVES).unlink()
    with pytest.raises(MeasurementError):
        pattern.measure(tmp_path, "pattern", VDD)


def test_supply_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        pattern.supply()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(MeasurementError):
        pattern.supply()
