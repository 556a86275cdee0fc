# ----------------------------------------------------------------------------
# files.py: build outputs replaced only when complete
# ----------------------------------------------------------------------------

import os
import tempfile
from contextlib import contextmanager


@contextmanager
def replacing(path):
    """Yield a temporary path beside path, and move it over path on success.

    A failure inside the block removes the temporary file and leaves any
    earlier file at path as it was.
    """
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    # the temporary name keeps the extension, from which KLayout picks the format
    handle, temporary = tempfile.mkstemp(
        dir=folder, prefix=f".{os.path.basename(path)}.",
        suffix=os.path.splitext(path)[1])
    os.close(handle)
    try:
        yield temporary
        # mkstemp makes the file private, and a build output is not
        os.chmod(temporary, 0o666 & ~_umask())
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def write_text(path, text):
    with replacing(path) as temporary:
        with open(temporary, "w") as stream:
            stream.write(text)


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask
