import subprocess

from truma.crossings.study import CrossingsError


def git(root, *arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise CrossingsError("git: not found") from None
    if result.returncode:
        raise CrossingsError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def clean_commit(root):
    """The commit of a clean working tree; the figures must name what made them."""
    changed = sorted(line[3:] for line in git(root, "status", "--porcelain").splitlines() if line.strip())
    if changed:
        raise CrossingsError(f"the working tree has {len(changed)} uncommitted paths ({', '.join(changed[:5])}"
                             f"{', ...' if len(changed) > 5 else ''}); commit them first")
    return git(root, "rev-parse", "--short", "HEAD").strip()
