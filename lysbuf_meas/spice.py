import subprocess


class SimulationError(Exception):
    pass


def run(folder, name, text, timeout):
    """Write name.sp in folder, run it in ngspice's batch mode and keep its output in name.log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {name}.sp within {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)

    # ngspice can exit 0 after an error in a control block, so its output is read as well
    errors = [line.strip() for line in output.splitlines()
              if line.lstrip().lower().startswith("error") or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{folder / name}.sp: ngspice failed ({errors[0] if errors else result.returncode}), "
                              f"see {name}.log")
