import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZE_KEYS = ("w", "l", "ng")


def devices(text, prefix):
    """Kit devices of a netlist whose name starts with prefix: name -> (model, sizes)."""
    found = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith(prefix):
            continue
        model = next((word for word in words if word.startswith("sg13_hv_")), None)
        if model is None:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0].lower()] = (model, {key: sizes.get(key, "1") for key in SIZE_KEYS})
    return found


def replicas(bench, circuit):
    """Pairs (replica, original) of the op bench, each as (model, sizes); a replica xrNAME copies xNAME."""
    originals = devices(circuit, "x")
    pairs = []
    for name, replica in devices(bench, "xr").items():
        original = "x" + name[2:]
        if original not in originals:
            raise KeyError(f"{name} copies {original}, which the circuit does not have")
        pairs.append((name, replica, originals[original]))
    return pairs


class Replicas(unittest.TestCase):
    def test_op_bench_copies_the_buffer(self):
        bench = (ROOT / "benches" / "op.sp").read_text()
        circuit = (ROOT / "circuits" / "sopab_ota.spice").read_text()
        pairs = replicas(bench, circuit)
        self.assertGreaterEqual(len(pairs), 14)
        for name, replica, original in pairs:
            self.assertEqual(replica, original, name)

    def test_startup_bench_copies_the_reference_diode(self):
        bench = (ROOT / "benches" / "startup.inc").read_text()
        circuit = (ROOT / "circuits" / "sopab_bias.spice").read_text()
        (name, replica, original), = replicas(bench, circuit)
        self.assertEqual(name, "xrmp1")
        self.assertEqual(replica, original)

    def test_a_resized_device_is_seen(self):
        circuit = "xmon drv vbo vssa vssa sg13_hv_nmos w=480u l=2u ng=48 as=240p ad=240p\n"
        bench = "xrmon rdrv rvbo 0 0 sg13_hv_nmos w=480u l=3u ng=48\n"
        (_, replica, original), = replicas(bench, circuit)
        self.assertNotEqual(replica, original)
        bench = "xrmon rdrv rvbo 0 0 sg13_hv_nmos w=480u l=2u ng=48\n"
        (_, replica, original), = replicas(bench, circuit)
        self.assertEqual(replica, original)

    def test_a_swapped_type_is_seen(self):
        circuit = "xmop vbo vbp vdda vdda sg13_hv_pmos w=24u l=1u ng=4\n"
        bench = "xrmop rvbo rvbp vdda vdda sg13_hv_nmos w=24u l=1u ng=4\n"
        (_, replica, original), = replicas(bench, circuit)
        self.assertNotEqual(replica, original)

    def test_a_replica_of_a_missing_device_fails(self):
        with self.assertRaises(KeyError):
            replicas("xrm99 a b c d sg13_hv_nmos w=1u l=1u\n", "xm1 a b c d sg13_hv_nmos w=1u l=1u\n")

    def test_a_garbled_bench_gives_no_pairs(self):
        self.assertEqual(replicas("xr garbled line\n* comment\n", "xm1 a b c d sg13_hv_nmos w=1u l=1u\n"), [])


if __name__ == "__main__":
    unittest.main()
