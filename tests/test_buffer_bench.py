from benches import buffer
from pllsim import mismatch


class Corner:
    vdd = 0.7

    def includes(self):
        return ".include header.spice\n.include cells.spice\n"


def test_deck_sets_each_seed_before_its_run():
    paths = ["n.xring.x1.nmp", "n.xbuffer.nmn"]
    lines = buffer.deck(Corner(), 14, paths, [0, 5]).splitlines()
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2
    for seed, run in zip([0, 5], runs):
        block = mismatch.alter_lines(paths, seed)
        assert lines[run - len(block):run] == block
