from uglis import cells, kit
from uglis.bench import Deck
from uglis.measure import MeasurementError, asynchronous, combinational, flop, latch, static
from uglis.measure.session import Session


def session_for(engine, job):
    header = kit.parse_header(job["header"], job["corner"])
    deck = Deck(job["cell"], job["corner"], job["sample"], job["deck"], "", job["deck_key"], job["vdd"], job["inputs"], job["outputs"])
    return Session(engine, deck, header, cells.cell(job["cell"]))


def release_figures(kind, result):
    """Recovery under the names of a pushout search with pass-fail beside it; removal as a pass-fail figure alone."""
    if kind == "recovery" and "within" in result:
        return {"within": result["within"], "reference": result["reference"], "pushout_steps": result["steps"]}
    if kind == "recovery":
        figures = {"pushout": result["recovery"], "reference": result["reference"], "pushout_steps": result["steps"]}
        for name in ("passfail", "passfail_steps"):
            if name in result:
                figures[name] = result[name]
        return figures
    figures = {"passfail": result["removal"], "passfail_steps": result["steps"]}
    for name in ("removal_pulse", "removal_rest"):
        if name in result:
            figures[name] = result[name]
    return figures


def setting_of(cell, pin, name):
    """The setting of a pin by its name; None for a pin with one unnamed setting."""
    if name is None:
        return None
    try:
        found = [setting for setting in cells.settings_of(cell, pin or cell.data) if setting.name == name]
    except KeyError as error:
        raise MeasurementError(str(error.args[0])) from None
    if len(found) != 1:
        raise MeasurementError(f"{cell.name}: no setting {name} of {pin or cell.data}")
    return found[0]


def run_job(engine, job):
    session = session_for(engine, job)
    settings = job["settings"]
    kind = job["kind"]
    results = []
    previous = None
    # the pass-fail margin below the pushout figure of the previous point of the job
    margin = None
    runs = session.runs
    for point in job["points"]:
        if kind == "clock_to_q":
            result = flop.clock_to_q(session, point["slew"], point["load"], point.get("output"))
        elif kind == "inverting_delay":
            result = combinational.inverting_delay(session, point["pin"], point["output"], point["slew"], point["load"])
        elif kind == "constraint":
            centre = point.get("centre")
            if centre is None:
                centre = previous if previous is not None else 0.0
            arguments = (session, point["check"], point["edge"], point["related"], point["constrained"],
                         settings["constraint_load"], settings["pushout_pct"])
            pin = point.get("pin")
            setting = setting_of(session.cell, pin, point.get("setting"))
            half_width = point.get("half_width")
            half_width = half_width * 1e-9 if half_width else None
            if "pushout" in point:
                measure = flop.Constraint(*arguments, history=point["history"], pin=pin, setting=setting)
                result = measure.measure_passfail(point["pushout"] * 1e-9, margin)
                margin = (point["pushout"] - result["passfail"]) * 1e-9
            elif point.get("within", False):
                result = flop.within_variants(*arguments, centre * 1e-9, half_width, tuple(point["histories"]), pin,
                                              tuple(point.get("first", ())))
            else:
                result = flop.worse_of_histories(*arguments, centre * 1e-9, half_width, point.get("passfail", True),
                                                 tuple(point["histories"]), pin)
                first = next(iter(result["histories"].values()))
                previous = first.get("pushout", first.get("passfail"))
        elif kind == "data_to_q":
            result = latch.data_to_q(session, point["slew"], point["load"])
        elif kind == "gate_to_q":
            result = latch.gate_to_q(session, point["slew"], point["load"])
        elif kind == "latch_constraint":
            measure = latch.LatchConstraint(
                session, point["check"], point["edge"], point["related"], point["constrained"],
                settings["constraint_load"], settings["pushout_pct"],
            )
            if "pushout" in point:
                result = measure.measure_passfail(point["pushout"] * 1e-9, margin)
                margin = (point["pushout"] - result["passfail"]) * 1e-9
            else:
                centre = point.get("centre")
                if centre is None:
                    centre = previous if previous is not None else 0.0
                half_width = point.get("half_width")
                result = measure.measure(centre * 1e-9, half_width * 1e-9 if half_width else None, point.get("passfail", True),
                                         point.get("within", False))
                # hold is pass-fail only, so the next point of the row starts from it
                previous = result.get("pushout" if point["check"] == "setup" else "passfail", previous)
        elif kind == "open_phase":
            result = latch.OpenPhase(session, point["slew"], settings["constraint_load"]).measure()
        elif kind in ("recovery", "removal"):
            centre = point.get("centre")
            if centre is None:
                centre = previous if previous is not None else 0.0
            half_width = point.get("half_width")
            half_width = half_width * 1e-9 if half_width else None
            if kind == "removal":
                result = release_figures(kind, asynchronous.removal(
                    session, point["related"], point["constrained"], settings["constraint_load"], centre * 1e-9,
                    half_width))
                previous = result["passfail"]
            else:
                measure = asynchronous.Release(session, kind, point["related"], point["constrained"],
                                               settings["constraint_load"], settings["pushout_pct"])
                if "pushout" in point:
                    result = measure.measure_passfail(point["pushout"] * 1e-9, margin)
                    margin = (point["pushout"] - result["passfail"]) * 1e-9
                else:
                    result = release_figures(kind, measure.measure(centre * 1e-9, half_width, point.get("passfail", True),
                                                                   point.get("within", False)))
                    previous = result.get("pushout", previous)
        elif kind == "pulse":
            result = flop.PulseWidth(session, point["level"], point["slew"], settings["constraint_load"]).measure()
        elif kind in ("clear_to_q", "preset_to_q"):
            result = asynchronous.clear_to_q(session, point["slew"], point["load"])
        elif kind in ("clear_pulse", "preset_pulse"):
            result = asynchronous.ClearPulse(session, point["slew"], settings["constraint_load"]).measure()
        elif kind == "capacitance":
            result = static.capacitance(session, point["pin"], settings["capacitance_slew"], settings["constraint_load"], point["levels"])
        elif kind == "leakage":
            result = static.leakage(session, point["levels"], settings["constraint_load"])
        else:
            raise MeasurementError(f"no measurement kind {kind}")
        result["runs"] = session.runs - runs
        runs = session.runs
        results.append(result)
    return results
