"""Check runner"""


def run(checks):
    """Run each named check, print its verdict and the count, and return the exit status."""
    passed = failed = 0
    for name, check in checks.items():
        problems = check()
        if problems:
            failed += 1
            print(f"FAIL  {name}: {'; '.join(problems)}", flush=True)
        else:
            passed += 1
            print(f"pass  {name}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
