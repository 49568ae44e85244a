import os
import subprocess

# Root writes through a folder's mode bits, so for root the folder is made read-only by a bind mount in a mount
# namespace of the command's own.
BIND_READ_ONLY = 'mount --bind "$0" "$0" && mount -o remount,bind,ro "$0" "$0" && exec "$@"'


def run_read_only(folder, command, **options):
    """command run while folder is read-only."""
    if os.geteuid() != 0:
        folder.chmod(0o555)
        try:
            return subprocess.run(command, capture_output=True, text=True, **options)
        finally:
            folder.chmod(0o755)
    return subprocess.run(["unshare", "-m", "sh", "-c", BIND_READ_ONLY, str(folder), *command], capture_output=True,
                          text=True, **options)
