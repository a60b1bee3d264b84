import os
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SOURCES = [os.path.join(ROOT, path) for path in
           ("tb/secmask_model_run.sv", "model/secmask_model.sv", "rtl/secmask_controller.sv")]


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = value.strip()
    return values


class ModelWithController(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.program = os.path.join(cls.folder.name, "run.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "secmask_model_run", "-o", cls.program] + SOURCES,
                       check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, *arguments):
        return subprocess.run(["vvp", "-n", self.program] + list(arguments), capture_output=True, text=True)

    def params(self, text):
        path = os.path.join(self.folder.name, "case.params")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    # 1 mV a code through zero between codes 21 and 22, V_REF 7 mV, centring step 0.5 mV
    def test_unit_step_known_answer(self):
        result = self.run_model("+model_params=" + os.path.join(CASES, "model_unit_step.params"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = figures(result.stdout)
        self.assertEqual(values["trim_code"], "21")
        self.assertEqual(values["mask_step_plus"], "6")
        self.assertEqual(values["mask_step_minus"], "7")

    def test_offset_sign(self):
        # the same curve 5 mV higher crosses zero 5 codes lower
        path = self.params("threshold_code0_mv -16.5\nthreshold_code63_mv 46.5\ncentre_step_mv 0.5\nnoise_mv 0\n")
        values = figures(self.run_model("+model_params=" + path).stdout)
        self.assertEqual(values["trim_code"], "16")

    def test_step_halved(self):
        # half the step doubles both masking steps
        path = self.params("threshold_code0_mv -10.75\nthreshold_code63_mv 20.75\ncentre_step_mv 0.25\n"
                           "vref_plus_mv 7\nvref_minus_mv 7\nnoise_mv 0\n")
        values = figures(self.run_model("+model_params=" + path).stdout)
        self.assertEqual(values["mask_step_plus"], "13")
        self.assertEqual(values["mask_step_minus"], "14")

    def test_bent_curve_is_interpolated(self):
        # steps of 2 mV below code 32 and 1 mV above: zero at code 21.5 only with the table
        path = self.params("threshold_code0_mv -43\nthreshold_code32_mv 21\nthreshold_code63_mv 52\n"
                           "noise_mv 0\n")
        values = figures(self.run_model("+model_params=" + path).stdout)
        self.assertEqual(values["trim_code"], "21")

    def test_hot_step_is_larger(self):
        result = self.run_model("+model_params=" + os.path.join(CASES, "model_unit_step.params"), "+model_temp=70")
        values = figures(result.stdout)
        self.assertEqual(values["mask_step_minus"], "5")

    def test_seed_moves_the_pairs(self):
        first = figures(self.run_model("+model_seed=1").stdout)
        second = figures(self.run_model("+model_seed=2").stdout)
        self.assertNotEqual(first["bit0_difference_mv"], second["bit0_difference_mv"])
        self.assertEqual(first, figures(self.run_model("+model_seed=1").stdout))

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_model("+model_params=" + os.path.join(CASES, "no_such.params")).returncode, 0)

    def test_garbled_line_fails(self):
        self.assertNotEqual(self.run_model("+model_params=" + os.path.join(CASES, "model_garbled.params")).returncode, 0)

    def test_unknown_parameter_fails(self):
        self.assertNotEqual(self.run_model("+model_params=" + os.path.join(CASES, "model_unknown.params")).returncode, 0)
