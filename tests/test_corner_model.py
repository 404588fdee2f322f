"""Lane model sequence"""
import io
import threading

from benches import corner_model


def test_line_stream_keeps_each_threads_lines_whole():
    print("two threads writing in pieces, every line whole in the output")
    target = io.StringIO()
    stream = corner_model.LineStream(target)
    start = threading.Barrier(2)

    def writer(name):
        start.wait()
        for index in range(200):
            stream.write(f"{name} line ")
            stream.write(f"{index}")
            stream.write("\n")

    threads = [threading.Thread(target=writer, args=(name,)) for name in ("slicer", "path")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines = target.getvalue().splitlines()
    assert len(lines) == 400
    for name in ("slicer", "path"):
        assert [line for line in lines if line.startswith(name)] == [f"{name} line {index}" for index in range(200)]


def test_line_stream_holds_a_partial_line_until_its_end():
    print("a line without its end waits, then comes out whole")
    target = io.StringIO()
    stream = corner_model.LineStream(target)
    stream.write("model: DC block")
    assert target.getvalue() == ""
    stream.write(" parameters done\nnext")
    assert target.getvalue() == "model: DC block parameters done\n"
